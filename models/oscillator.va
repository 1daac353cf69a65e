`include "constants.vams"
`include "disciplines.vams"

module oscillator(VCTRL, VDD, VSS, CKMUX, FB);
    inout VCTRL, VDD, VSS, CKMUX, FB;
    electrical VCTRL, VDD, VSS, CKMUX, FB;
    electrical excess;                                  // phase beyond f0 t, in cycles

    // FITTED TUNING CURVE
    parameter real f0 = 4.0e9 from (0:inf);
    parameter real k1 = 800e6;
    parameter real k2 = 0;
    parameter real v0 = 0.35;
    parameter real kvdd = 0;
    parameter real vdd0 = 0.7;

    // MUX AND DIVIDER
    parameter integer ndiv = 16 from [1:inf);
    parameter real sel = 0;                             // mux offset in steps of one 21st cycle
    parameter real phase0 = 0;                          // oscillator cycles at time zero
    parameter real delay = 0 from [0:inf);              // CKMUX to FB
    parameter real tedge = 18e-12 from (0:inf);         // 20 to 80 % of FB and CKMUX

    // STEP CONTROL
    parameter real overshoot = 10e-15 from (0:inf);
    parameter real window = 2e-12 from (0:inf);
    parameter integer marked = 1 from [0:1];            // 0 leaves FB edges to the error control, for transistor detectors
    parameter integer clocked = 1 from [0:1];           // 0 holds CKMUX low, for runs that read FB alone

    real tau, run, dv, frequency, cycles, divided, rate, until, bound, afb, ack;

    analog begin
        tau = 1e-9;                                     // integrator scale, keeps currents near 0.1 A
        run = ($abstime > 0) ? 1.0 : 0.0;

        // PHASE INTEGRATOR
        // The node holds only the phase beyond f0 t, which stays small and keeps the solver's
        // tolerances at femtoseconds over thousands of cycles. It is tied to zero at the operating point.
        dv = V(VCTRL, VSS) - v0;
        frequency = f0 + k1 * dv + k2 * dv * dv + kvdd * (V(VDD, VSS) - vdd0);
        I(excess) <+ tau * ddt(V(excess)) - run * tau * (frequency - f0) + (1.0 - run) * V(excess);

        // OUTPUTS
        cycles = f0 * $abstime + V(excess) + phase0 + sel / 21.0;
        divided = (cycles - delay * f0) / ndiv;
        ack = ln(4.0) / (`M_TWO_PI * f0 * tedge);
        afb = ack * ndiv;
        V(CKMUX, VSS) <+ clocked * 0.5 * V(VDD, VSS) * (1.0 + tanh(ack * sin(`M_TWO_PI * cycles)));
        V(FB, VSS) <+ 0.5 * V(VDD, VSS) * (1.0 + tanh(afb * sin(`M_TWO_PI * divided)));

        // TIME POINT ON EVERY FB RISING EDGE
        // The digital side sees a crossing only at the next time point, so a point is placed just
        // past each rising edge. The edge is predicted from the present frequency, and the last
        // step starts within the window to keep the prediction exact while VCTRL moves.
        // CKMUX gets no bound and needs a small max step when it is counted.
        rate = max(frequency, 0.1 * f0) / ndiv;
        until = (floor(divided) + 1.0 - divided) / rate;
        if (until > window)
            bound = min(until - 0.5 * window, 0.25 / rate);
        else
            bound = until + overshoot;
        if (marked)
            $bound_step(bound);
    end
endmodule
