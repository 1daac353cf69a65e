`include "constants.vams"
`include "disciplines.vams"

module oscillator(VCTRL, VDD, VSS, CKMUX, FB, B5, B4, B3, B2, B1, B0, CAL, RUN, SHIFT, EXCESS);
    inout VCTRL, VDD, VSS, CKMUX, FB, B5, B4, B3, B2, B1, B0, CAL, RUN, SHIFT, EXCESS;
    electrical VCTRL, VDD, VSS, CKMUX, FB, B5, B4, B3, B2, B1, B0, CAL, RUN, SHIFT;
    electrical EXCESS;                                  // phase beyond f0 t, in cycles

    // FITTED TUNING CURVE
    parameter real f0 = 4.0e9 from (0:inf);
    parameter real k1 = 800e6;
    parameter real k2 = 0;
    parameter real v0 = 0.35;
    parameter real kvdd = 0;
    parameter real vdd0 = 0.7;

    // BAND DAC AND CALIBRATION CELL
    parameter real vunit = 0;                           // VCTRL step worth one DAC unit, Idac / Kvi
    parameter real code0 = 0;                           // band at which the curve was fitted
    parameter real calunits = 16;                       // DAC units that the calibration cell adds
    parameter real vmin = -1e3;                         // VCTRL range that vtoi follows
    parameter real vmax = 1e3;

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

    real tau, run, dv, x, code, gate, frequency, cycles, divided, rate, until, bound, afb, ack;

    // Smooth threshold at half the supply that is exactly 0 or 1 on the rails, so a
    // rail-driven code is an exact integer.
    analog function real level;
        input v, supply;
        real v, supply, u;
        begin
            u = min(max((v / supply - 0.4) / 0.2, 0.0), 1.0);
            level = u * u * (3.0 - 2.0 * u);
        end
    endfunction

    analog begin
        tau = 1e-9;                                     // integrator scale, keeps currents near 0.1 A
        run = ($abstime > 0) ? 1.0 : 0.0;

        // BAND CODE
        code = 32 * level(V(B5, VSS), V(VDD, VSS)) + 16 * level(V(B4, VSS), V(VDD, VSS))
             + 8 * level(V(B3, VSS), V(VDD, VSS)) + 4 * level(V(B2, VSS), V(VDD, VSS))
             + 2 * level(V(B1, VSS), V(VDD, VSS)) + level(V(B0, VSS), V(VDD, VSS))
             + calunits * level(V(CAL, VSS), V(VDD, VSS));

        // RUN GATE
        gate = level(V(RUN, VSS), V(VDD, VSS));

        // TUNING LAW
        dv = min(max(V(VCTRL, VSS), vmin), vmax) - v0;
        x = dv + vunit * (code - code0);
        frequency = gate * (f0 + k1 * x + k2 * x * x + kvdd * (V(VDD, VSS) - vdd0));

        // PHASE INTEGRATOR
        // The node holds only the phase beyond f0 t, which stays small near lock and keeps the solver's
        // tolerances at femtoseconds over thousands of cycles. It is tied to zero at the operating point.
        I(EXCESS) <+ tau * ddt(V(EXCESS)) - run * tau * (frequency - f0) + (1.0 - run) * V(EXCESS);

        // OUTPUTS
        // SHIFT moves the mux to a later tap, so it delays CKMUX and a rising SHIFT lengthens the count.
        cycles = f0 * $abstime + V(EXCESS) + phase0 + (sel - V(SHIFT, VSS)) / 21.0;
        divided = (cycles - delay * f0) / ndiv;
        ack = ln(4.0) / (`M_TWO_PI * f0 * tedge);
        afb = ack * ndiv;
        V(CKMUX, VSS) <+ clocked * 0.5 * V(VDD, VSS) * (1.0 + tanh(ack * sin(`M_TWO_PI * cycles)));
        V(FB, VSS) <+ 0.5 * V(VDD, VSS) * (1.0 + tanh(afb * sin(`M_TWO_PI * divided)));

        // TIME POINT ON EVERY FB RISING EDGE
        // The digital side sees a crossing only at the next time point, so a point is placed just
        // past each rising edge. The edge is predicted from the present frequency, and the last
        // step starts within the window to keep the prediction exact while VCTRL moves.
        // CKMUX gets no bound and needs a small max step when it is counted. A stopped ring gets
        // no marks, because one held just short of an edge would pin the step at the overshoot.
        rate = max(frequency, 0.1 * f0) / ndiv;
        until = (floor(divided) + 1.0 - divided) / rate;
        if (until > window)
            bound = min(until - 0.5 * window, 0.25 / rate);
        else
            bound = until + overshoot;
        if (marked && gate > 0.5)
            $bound_step(bound);
    end
endmodule
