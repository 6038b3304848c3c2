// Time step guard of a logic node
`include "constants.vams"
`include "disciplines.vams"

module lipsq_step_guard(sense, vss);
    input sense;
    inout vss;
    electrical sense, vss, follow;

    // a lagging copy of the node; the bound holds while the two differ
    parameter real tau = 30e-12 from (0:inf);
    parameter real threshold = 5e-3 from (0:inf);
    parameter real edge_step = 2e-12 from (0:inf);

    analog begin
        I(follow, vss) <+ V(follow, vss) - V(sense, vss) + tau * ddt(V(follow, vss));
        if (abs(V(sense, vss) - V(follow, vss)) > threshold)
            $bound_step(edge_step);
    end
endmodule
