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

// Behavioural loop filter with its hold path

module hold_filter(vctrl, vz, hold, sel_lo, sel_hi, vdd, vss);
    inout vctrl, vz, vss, vdd;
    input hold, sel_lo, sel_hi;
    electrical vctrl, vz, hold, sel_lo, sel_hi, vdd, vss;
    electrical hold_v;

    (* type="instance" *) parameter real r = 9e3 from (0:inf);
    (* type="instance" *) parameter real cz = 15e-12 from (0:inf);
    (* type="instance" *) parameter real cp = 0.3e-12 from [0:inf);
    (* type="instance" *) parameter real res_spread = 1.0 from (0:inf);
    (* type="instance" *) parameter real cap_spread = 1.0 from (0:inf);

    // hold voltages for the select codes 10, 01 and 11, and for the idle code 00
    (* type="instance" *) parameter real hold_low = 0.2;
    (* type="instance" *) parameter real hold_high = 0.5;
    (* type="instance" *) parameter real hold_mid = 0.35;
    (* type="instance" *) parameter real hold_idle = 0.35;

    // source resistance of the hold voltage at each code, and of the switches to vz
    // and vctrl, as measured at the corner
    (* type="instance" *) parameter real r_low = 110.0 from (0:inf);
    (* type="instance" *) parameter real r_high = 110.0 from (0:inf);
    (* type="instance" *) parameter real r_mid = 110.0 from (0:inf);
    (* type="instance" *) parameter real r_idle = 10e3 from (0:inf);
    (* type="instance" *) parameter real r_zero = 50.0 from (0:inf);
    (* type="instance" *) parameter real r_control = 2e3 from (0:inf);

    // conductance of an open switch
    (* type="instance" *) parameter real g_off = 1e-12 from [0:inf);

    real swing, on, low, high, target, conductance, g_low, g_high, g_mid, g_idle;

    analog function real bit;
        input x, supply;
        real x, supply, ramp;
        begin
            ramp = min(max((x - 0.3 * supply) / (0.4 * max(supply, 0.1)), 0.0), 1.0);
            bit = ramp * ramp * (3.0 - 2.0 * ramp);
        end
    endfunction

    analog begin
        swing = V(vdd, vss);

        // filter at the corner's spreads
        I(vctrl, vz) <+ V(vctrl, vz) / (r * res_spread);
        I(vz, vss) <+ ddt(cz * cap_spread * V(vz, vss));
        I(vctrl, vss) <+ ddt(cp * cap_spread * V(vctrl, vss));

        // hold voltage picked by the select code, as a Norton source on hold_v
        low = bit(V(sel_lo, vss), swing);
        high = bit(V(sel_hi, vss), swing);
        g_low = low * (1.0 - high) / r_low;
        g_high = (1.0 - low) * high / r_high;
        g_mid = low * high / r_mid;
        g_idle = (1.0 - low) * (1.0 - high) / r_idle;
        conductance = g_low + g_high + g_mid + g_idle;
        target = (g_low * hold_low + g_high * hold_high + g_mid * hold_mid + g_idle * hold_idle) / conductance;
        I(hold_v, vss) <+ (V(hold_v, vss) - target) * conductance;

        // hold switches onto vz and vctrl
        on = bit(V(hold, vss), swing);
        I(hold_v, vz) <+ V(hold_v, vz) * (on / r_zero + g_off);
        I(hold_v, vctrl) <+ V(hold_v, vctrl) * (on / r_control + g_off);
    end
endmodule
