* OSCILLATOR, MUX AND DIVIDER
* The band pins are tied low and RUN high, so this is the single-band oscillator of the fits.
.subckt model_ring VCTRL VDD VSS CKMUX FB f0=4e9 k1=800e6 k2=0 v0=0.35 kvdd=0 vdd0=0.7
+ ndiv=16 sel=0 phase0=0 delay=0 tedge=18p marked=1
+ clocked=1
Nring VCTRL VDD VSS CKMUX FB VSS VSS VSS VSS VSS VSS VSS VDD VSS excess ring
.model ring oscillator f0={f0} k1={k1} k2={k2} v0={v0} kvdd={kvdd} vdd0={vdd0}
+ ndiv={ndiv} sel={sel} phase0={phase0} delay={delay} tedge={tedge} marked={marked}
+ clocked={clocked}
.ends model_ring

* OSCILLATOR WITH BAND DAC AND MUX PHASE
* SHIFT is the unwrapped mux phase in steps, one volt a step. EXCESS is the phase beyond f0 t in cycles.
.subckt model_band_ring VCTRL VDD VSS CKMUX FB B5 B4 B3 B2 B1 B0 CAL RUN SHIFT EXCESS
+ f0=4e9 k1=800e6 k2=0 v0=0.35 kvdd=0 vdd0=0.7 vunit=0 code0=0 calunits=16 vmin=-1e3 vmax=1e3
+ ndiv=16 sel=0 phase0=0 delay=0 tedge=18p marked=1 clocked=1
Nring VCTRL VDD VSS CKMUX FB B5 B4 B3 B2 B1 B0 CAL RUN SHIFT EXCESS band_ring
.model band_ring oscillator f0={f0} k1={k1} k2={k2} v0={v0} kvdd={kvdd} vdd0={vdd0}
+ vunit={vunit} code0={code0} calunits={calunits} vmin={vmin} vmax={vmax}
+ ndiv={ndiv} sel={sel} phase0={phase0} delay={delay} tedge={tedge} marked={marked}
+ clocked={clocked}
.ends model_band_ring

* REFERENCE WITH A PHASE STEP
* The step is a short frequency pulse on a 250 MHz phase integrator, placed while REF is high
* so that no rising edge is distorted. A positive step moves REF later.
.subckt model_reference VDD VSS REF fref=250e6 first=1n step=0 tstep=1 tedge=18p
.param kref=1e9 tramp=100p tflat=800p
.param height={step*fref/(kref*(tramp+tflat))}
Vshift shift VSS pwl(0 0 {tstep} 0 {tstep+tramp} {-height} {tstep+tramp+tflat} {-height}
+ {tstep+2*tramp+tflat} 0)
Nreference shift VDD VSS ckref REF VSS VSS VSS VSS VSS VSS VSS VDD VSS excess reference
.model reference oscillator f0={fref} k1={kref} k2=0 v0=0 kvdd=0 ndiv=1 phase0={-fref*first}
+ tedge={tedge}
.ends model_reference

* PHASE-FREQUENCY DETECTOR
* XSPICE gates default to 1 ns, so every delay is set. The reset gate is 2 ps short of treset
* because the flop and its bridge add about 2 ps, which keeps the UP and DN overlap at treset.
* Each output is shaped by an RC after a 1 ps bridge ramp. ngspice places no time point at the
* end of a bridge ramp, so a slow ramp would make the pump charge depend on the time step.
.subckt model_pfd VDD VSS REF FB UP UPB DN DNB treset=40p tclk=10p tedge=10p
asense [REF FB] [ref_d fb_d] pfd_sense
aone one pfd_one
azero zero pfd_zero
aup one ref_d zero reset up_d upb_d pfd_flop
adn one fb_d zero reset dn_d dnb_d pfd_flop
areset [up_d dn_d] reset pfd_and
adrive [up_d upb_d dn_d dnb_d] [up_a upb_a dn_a dnb_a] pfd_drive
Rup up_a UP 1k
Rupb upb_a UPB 1k
Rdn dn_a DN 1k
Rdnb dnb_a DNB 1k
Cup UP VSS {tedge/2.2/1k}
Cupb UPB VSS {tedge/2.2/1k}
Cdn DN VSS {tedge/2.2/1k}
Cdnb DNB VSS {tedge/2.2/1k}
.model pfd_sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model pfd_one d_pullup(load=0)
.model pfd_zero d_pulldown(load=0)
.model pfd_flop d_dff(clk_delay={tclk} set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12
+ fall_delay=1e-12)
.model pfd_and d_and(rise_delay={treset-2e-12} fall_delay=1e-12)
.model pfd_drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1e-12 t_fall=1e-12)
.ends model_pfd

* CHARGE PUMP
.subckt model_cpump VDD VSS UP DN VCTRL iup=49.5u idn=49.5u
Bup VDD VCTRL I={iup}*max(0, min(1, v(UP, VSS)/v(VDD, VSS)))
Bdn VCTRL VSS I={idn}*max(0, min(1, v(DN, VSS)/v(VDD, VSS)))
.ends model_cpump

* LOOP FILTER
.subckt model_lfilter VCTRL VSS r1=10k c1=20p c2=0.84p
R1 VCTRL series {r1*rscale}
C1 series VSS {c1*cscale}
C2 VCTRL VSS {c2*cscale}
.ends model_lfilter
