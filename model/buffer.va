// buffer: unity-gain output stage, a pole-zero doublet and a pole pair, driven from its input node

`include "constants.vams"
`include "disciplines.vams"

module buffer(inp, out, vss);
    inout inp, out, vss;
    electrical inp, out, vss;
    electrical slow, pole, rate;

    (* type="instance" *) parameter real gain = 1 from (0:inf);
    (* type="instance" *) parameter real fz = 1e12 from (0:inf);
    (* type="instance" *) parameter real fd = 1e12 from (0:inf);
    (* type="instance" *) parameter real fb = 1e12 from (0:inf);
    (* type="instance" *) parameter real qb = 0.5 from (0:inf);
    (* type="instance" *) parameter real cin = 0 from [0:inf);

    analog begin
        // doublet: the gain settles from gain to gain * fd / fz
        I(slow) <+ V(slow) + ddt(V(slow)) / (`M_TWO_PI * fd) - V(inp, vss) - ddt(V(inp, vss)) / (`M_TWO_PI * fz);

        // pole pair at fb with quality factor qb, as two integrators
        I(pole) <+ ddt(V(pole)) / (`M_TWO_PI * fb) - V(rate);
        I(rate) <+ ddt(V(rate)) / (`M_TWO_PI * fb) + V(rate) / qb + V(pole) - V(slow);
        V(out, vss) <+ gain * V(pole);

        I(inp, vss) <+ cin * ddt(V(inp, vss));
    end
endmodule
