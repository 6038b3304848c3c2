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

    real vpos, freq, theta;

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

        // divided outputs, edges from a smooth limiter
        I(divi, vss) <+ (V(divi, vss) - 0.5 * vhigh * (1.0 + tanh(sharpness * sin(theta / 16.0)))) / rout
            + cout * ddt(V(divi, vss));
        I(divq, vss) <+ (V(divq, vss) - 0.5 * vhigh * (1.0 + tanh(sharpness * sin(theta / 16.0 - `M_PI / 2.0)))) / rout
            + cout * ddt(V(divq, vss));
        I(div8, vss) <+ (V(div8, vss) - 0.5 * vhigh * (1.0 + tanh(sharpness * sin(theta / 8.0)))) / rout
            + cout * ddt(V(div8, vss));
    end
endmodule
