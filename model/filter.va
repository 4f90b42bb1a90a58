`include "disciplines.vams"

// second-order passive loop filter: c2 at vctrl, r in series with c1 to vss
module filter(vctrl, zero, vss);
    inout vctrl, zero, vss;
    electrical vctrl, zero, vss;
    parameter real r = 18e3 from (0:inf);
    parameter real c1 = 33e-12 from (0:inf);
    parameter real c2 = 1e-12 from (0:inf);
    analog begin
        I(vctrl, zero) <+ V(vctrl, zero) / r;
        I(zero, vss) <+ c1 * ddt(V(zero, vss));
        I(vctrl, vss) <+ c2 * ddt(V(vctrl, vss));
    end
endmodule
