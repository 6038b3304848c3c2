// Fitted ring and divider
`include "constants.vams"
`include "disciplines.vams"

module lipsq_ring(vring, vss, divi, divq, div8);
    inout vring, vss, divi, divq, div8;
    electrical vring, vss, divi, divq, div8;
    electrical phase;

    // supply current and frequency, power laws of VRING about the fitted point
    parameter real v0 = 0.42 from (0:inf);
    parameter real i0 = 3.7e-3 from (0:inf);
    parameter real ni = 3.0 from (0:inf);
    parameter real f0 = 5.0e9 from (0:inf);
    parameter real nf = 1.8 from (0:inf);
    parameter real fmin = 1.0e9 from (0:inf);
    parameter real cring = 1.0e-12 from [0:inf);
    parameter real vsoft = 1.0e-3 from (0:inf);

    // outputs
    parameter real vhigh = 0.7 from (0:inf);
    parameter real sharpness = 24.0 from (0:inf);
    parameter real rout = 1.0e3 from (0:inf);
    parameter real cout = 10.0e-15 from [0:inf);
    parameter real phase0 = 0.0;

    // time step bound through the divided edges, none when edge_step is 0
    parameter real edge_step = 0.0 from [0:inf);
    parameter real edge_before = 0.1 from [0:`M_PI / 4.0];
    parameter real edge_after = 0.2 from [0:`M_PI / 4.0];

    real vpos, freq, theta, quarter;

    analog begin
        // ring load on its supply node
        // A power law keeps the load monotonic, so the operating point has one
        // solution; VRING is softly held positive for the power.
        vpos = 0.5 * (V(vring, vss) + sqrt(V(vring, vss) * V(vring, vss) + vsoft * vsoft));
        I(vring, vss) <+ i0 * pow(vpos / v0, ni) + cring * ddt(V(vring, vss));

        // frequency follows VRING; held above fmin so the phase never runs backwards
        freq = f0 * pow(vpos / v0, nf);
        if (freq < fmin)
            freq = fmin;

        // phase in cycles of the oscillator
        V(phase) <+ idt(freq, 0.0);
        theta = 2.0 * `M_PI * V(phase) + phase0;

        // bound the step from just before each divided edge until the detectors have answered it
        // Every edge of DIVI, DIVQ and DIV8 falls where theta/16 is a whole quarter turn.
        quarter = theta / 16.0 - `M_PI / 2.0 * floor(theta / (8.0 * `M_PI));
        if (edge_step > 0.0 && (quarter < edge_after || quarter > `M_PI / 2.0 - edge_before))
            $bound_step(edge_step);

        // divided outputs, edges from a smooth limiter
        I(divi, vss) <+ (V(divi, vss) - 0.5 * vhigh * (1.0 + tanh(sharpness * sin(theta / 16.0)))) / rout
            + cout * ddt(V(divi, vss));
        I(divq, vss) <+ (V(divq, vss) - 0.5 * vhigh * (1.0 + tanh(sharpness * sin(theta / 16.0 - `M_PI / 2.0)))) / rout
            + cout * ddt(V(divq, vss));
        I(div8, vss) <+ (V(div8, vss) - 0.5 * vhigh * (1.0 + tanh(sharpness * sin(theta / 8.0)))) / rout
            + cout * ddt(V(div8, vss));
    end
endmodule
