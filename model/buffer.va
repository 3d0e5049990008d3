// buffer: unity-gain output stage, a pole-zero doublet and one pole, driven from its input node

`include "constants.vams"
`include "disciplines.vams"

module buffer(inp, out, vss);
    inout inp, out, vss;
    electrical inp, out, vss;
    electrical slow, fast;

    (* type="instance" *) parameter real gain = 1 from (0:inf);
    (* type="instance" *) parameter real fz = 1e12 from (0:inf);
    (* type="instance" *) parameter real fd = 1e12 from (0:inf);
    (* type="instance" *) parameter real fb = 1e12 from (0:inf);
    (* type="instance" *) parameter real cin = 0 from [0:inf);

    analog begin
        // doublet: the gain settles from gain to gain * fd / fz
        I(slow) <+ V(slow) + ddt(V(slow)) / (`M_TWO_PI * fd) - V(inp, vss) - ddt(V(inp, vss)) / (`M_TWO_PI * fz);

        I(fast) <+ V(fast) + ddt(V(fast)) / (`M_TWO_PI * fb) - V(slow);
        V(out, vss) <+ gain * V(fast);

        I(inp, vss) <+ cin * ddt(V(inp, vss));
    end
endmodule
