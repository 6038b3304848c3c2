// Banded behavioural oscillator and dividers
`include "constants.vams"
`include "disciplines.vams"

module lipsq_band_osc(vctrl, b0, b1, b2, b3, fstep, vss, divi, divq, divid, div8, cycles);
    inout vctrl, b0, b1, b2, b3, fstep, vss, divi, divq, divid, div8, cycles;
    electrical vctrl, b0, b1, b2, b3, fstep, vss, divi, divq, divid, div8, cycles;

    parameter real f_top = 6.5e9 from (0:inf);
    parameter real band_step = 0.0933 from [0:inf);
    parameter real fine_per_v = 0.96 from (-inf:inf);
    parameter real vmid = 0.325 from (0:inf);
    parameter real window_low = 0.20 from (-inf:inf);
    parameter real window_high = 0.45 from (-inf:inf);
    parameter real vbit = 1.0 from (0:inf);
    parameter real vhigh = 0.7 from (0:inf);
    parameter real sharpness = 60.0 from (0:inf);
    parameter real td = 15e-12 from [0:inf);
    parameter real phase0 = 0.0 from [0:1);
    parameter real rout = 100.0 from (0:inf);

    // time step bound through each rising edge of I, none when edge_step is 0
    parameter real edge_step = 0.0 from [0:inf);
    parameter real edge_window = 0.03 from (0:0.25);

    real band, fine, freq, turns, lag;

    analog begin
        // band code from the four bits, band 0 fastest
        band = (V(b0, vss) + 2.0 * V(b1, vss) + 4.0 * V(b2, vss) + 8.0 * V(b3, vss)) / vbit;

        // control voltage limited to the window, as the ring's current source saturates
        fine = V(vctrl, vss);
        if (fine < window_low)
            fine = window_low;
        if (fine > window_high)
            fine = window_high;

        // tuning law, with fstep as a relative step and a floor at a stopped oscillator
        freq = f_top / (1.0 + band_step * band) * (1.0 + fine_per_v * (fine - vmid))
               * (1.0 + V(fstep, vss));
        if (freq < 0.0)
            freq = 0.0;

        // phase in cycles of I
        // The start phase is added outside idt, because a run that starts from
        // initial conditions (uic) drops the initial value of idt.
        V(cycles, vss) <+ phase0 + idt(freq / 16.0, 0.0);
        turns = V(cycles, vss);

        // bound the step while a rising edge of I is near, where the detector windows open in lock
        // The windows last only td, so a 100 ps step across them misjudges their charge.
        if (edge_step > 0.0 && abs(turns - floor(turns + 0.5)) < edge_window)
            $bound_step(edge_step);

        // I delayed by the detector's td, as a phase lag at the present frequency
        lag = freq / 16.0 * td;

        // outputs through a source resistance, edges from a smooth limiter
        I(divi, vss) <+ (V(divi, vss) - 0.5 * vhigh * (1.0 + tanh(sharpness * sin(2.0 * `M_PI * turns)))) / rout;
        I(divq, vss) <+ (V(divq, vss) - 0.5 * vhigh * (1.0 + tanh(sharpness * sin(2.0 * `M_PI * (turns - 0.25))))) / rout;
        I(divid, vss) <+ (V(divid, vss) - 0.5 * vhigh * (1.0 + tanh(sharpness * sin(2.0 * `M_PI * (turns - lag))))) / rout;
        I(div8, vss) <+ (V(div8, vss) - 0.5 * vhigh * (1.0 + tanh(sharpness * sin(4.0 * `M_PI * turns)))) / rout;
    end
endmodule
