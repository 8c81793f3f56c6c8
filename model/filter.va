// Behavioural loop filter

`include "constants.vams"
`include "disciplines.vams"

module filter(vctrl, vz, vss);
    inout vctrl, vz, vss;
    electrical vctrl, vz, vss;

    (* type="instance" *) parameter real r = 9e3 from (0:inf);
    (* type="instance" *) parameter real cz = 15e-12 from (0:inf);
    (* type="instance" *) parameter real cp = 0.3e-12 from [0:inf);
    (* type="instance" *) parameter real res_spread = 1.0 from (0:inf);
    (* type="instance" *) parameter real cap_spread = 1.0 from (0:inf);

    analog begin
        I(vctrl, vz) <+ V(vctrl, vz) / (r * res_spread);
        I(vz, vss) <+ ddt(cz * cap_spread * V(vz, vss));
        I(vctrl, vss) <+ ddt(cp * cap_spread * V(vctrl, vss));
    end
endmodule
