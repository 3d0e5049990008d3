// ota: gm-C transconductor of the filter, small-signal, with its parameters taken per code from ota_prog

`include "constants.vams"
`include "disciplines.vams"

module ota(inp, inn, out, ref, vss);
    inout inp, inn, out, ref, vss;
    electrical inp, inn, out, ref, vss;
    electrical lag;

    (* type="instance" *) parameter real gm = 100e-6 from (0:inf);
    (* type="instance" *) parameter real gout = 0 from [0:inf);
    (* type="instance" *) parameter real fp = 1e12 from (0:inf);
    (* type="instance" *) parameter real cinp = 0 from [0:inf);
    (* type="instance" *) parameter real cinn = 0 from [0:inf);
    (* type="instance" *) parameter real cdiff = 0 from [0:inf);
    (* type="instance" *) parameter real cout = 0 from [0:inf);

    analog begin
        // excess phase: vd through one pole at fp
        I(lag) <+ V(lag) - V(inp, inn) + ddt(V(lag)) / (`M_TWO_PI * fp);

        // output conductance against ref, which draws no current
        I(out, vss) <+ -gm * V(lag) + gout * V(out, ref) + cout * ddt(V(out, vss));

        I(inp, vss) <+ cinp * ddt(V(inp, vss));
        I(inn, vss) <+ cinn * ddt(V(inn, vss));
        I(inp, inn) <+ cdiff * ddt(V(inp, inn));
    end
endmodule
