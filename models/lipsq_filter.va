// Behavioural loop filter
`include "constants.vams"
`include "disciplines.vams"

module lipsq_filter(vctrl, vss);
    inout vctrl, vss;
    electrical vctrl, vss, zero;

    parameter real r = 4.6e3;
    parameter real c1 = 36e-12;
    parameter real c2 = 1.2e-12;

    analog begin
        I(vctrl, zero) <+ V(vctrl, zero) / r;
        I(zero, vss) <+ c1 * ddt(V(zero, vss));
        I(vctrl, vss) <+ c2 * ddt(V(vctrl, vss));
    end
endmodule
