// Behavioural oscillator and dividers
`include "constants.vams"
`include "disciplines.vams"

module lipsq_osc(vctrl, vss, divi, divq, div8);
    inout vctrl, vss, divi, divq, div8;
    electrical vctrl, vss, divi, divq, div8;
    electrical phase;

    parameter real f0 = 5.0e9;
    parameter real kvco = 3.2e9;
    parameter real vmid = 0.325;
    parameter real fmin = 1.0e9;
    parameter real vhigh = 0.7;
    parameter real sharpness = 8.0;
    parameter real phase0 = 0.0;
    parameter real rout = 200.0;

    real freq, theta;

    analog begin
        // tuning law, clamped so the phase never runs backwards
        freq = f0 + kvco * (V(vctrl, vss) - vmid);
        if (freq < fmin)
            freq = fmin;

        // phase in cycles of the oscillator
        V(phase) <+ idt(freq, 0.0);
        theta = 2.0 * `M_PI * V(phase) + phase0;

        // outputs through a source resistance, edges from a smooth limiter
        I(divi, vss) <+ (V(divi, vss) - 0.5 * vhigh * (1.0 + tanh(sharpness * sin(theta / 16.0)))) / rout;
        I(divq, vss) <+ (V(divq, vss) - 0.5 * vhigh * (1.0 + tanh(sharpness * sin(theta / 16.0 - `M_PI / 2.0)))) / rout;
        I(div8, vss) <+ (V(div8, vss) - 0.5 * vhigh * (1.0 + tanh(sharpness * sin(theta / 8.0)))) / rout;
    end
endmodule
