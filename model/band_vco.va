// Behavioural banded oscillator and feedback divider

`include "constants.vams"
`include "disciplines.vams"

// cubic about vcenter in x, continued along its end slope by beyond
`define CUBIC(fc, k1, k2, k3) (fc + k1 * x + k2 * x * x + k3 * x * x * x + (k1 + 2.0 * k2 * x + 3.0 * k3 * x * x) * beyond)

// Logic level as a weight from 0 to 1, smooth between 30% and 70% of the
// supply and exact outside, since any residue of a reset weight leaks phase.
`define RAMP(node) min(max((V(node, vss) - 0.3 * swing) / (0.4 * max(swing, 0.1)), 0.0), 1.0)
`define LEVEL(node) (`RAMP(node) * `RAMP(node) * (3.0 - 2.0 * `RAMP(node)))

module band_vco(vctrl, band0, band1, band2, band3, n0, n1, n2, n3, n4, div_rst, en, fb, vdd, vss);
    input vctrl, band0, band1, band2, band3, n0, n1, n2, n3, n4, div_rst, en;
    output fb;
    inout vdd, vss;
    electrical vctrl, band0, band1, band2, band3, n0, n1, n2, n3, n4, div_rst, en, fb, vdd, vss;
    electrical lagged, filtered, phase;

    // tuning curve of each band, cubic about vcenter, linear beyond vmin and vmax
    (* type="instance" *) parameter real vcenter = 0.35;
    (* type="instance" *) parameter real vmin = 0.15;
    (* type="instance" *) parameter real vmax = 0.55;
    (* type="instance" *) parameter real fcenter0 = 1.2e9;
    (* type="instance" *) parameter real fcenter1 = 1.4e9;
    (* type="instance" *) parameter real fcenter2 = 1.6e9;
    (* type="instance" *) parameter real fcenter3 = 1.8e9;
    (* type="instance" *) parameter real fcenter4 = 2.1e9;
    (* type="instance" *) parameter real fcenter5 = 2.4e9;
    (* type="instance" *) parameter real fcenter6 = 2.7e9;
    (* type="instance" *) parameter real fcenter7 = 3.1e9;
    (* type="instance" *) parameter real fcenter8 = 3.6e9;
    (* type="instance" *) parameter real fcenter9 = 4.1e9;
    (* type="instance" *) parameter real fcenter10 = 4.7e9;
    (* type="instance" *) parameter real fcenter11 = 5.4e9;
    (* type="instance" *) parameter real fcenter12 = 6.2e9;
    (* type="instance" *) parameter real fcenter13 = 7.1e9;
    (* type="instance" *) parameter real fcenter14 = 8.2e9;
    (* type="instance" *) parameter real fcenter15 = 9.4e9;
    (* type="instance" *) parameter real k1_0 = 0.0;
    (* type="instance" *) parameter real k1_1 = 0.0;
    (* type="instance" *) parameter real k1_2 = 0.0;
    (* type="instance" *) parameter real k1_3 = 0.0;
    (* type="instance" *) parameter real k1_4 = 0.0;
    (* type="instance" *) parameter real k1_5 = 0.0;
    (* type="instance" *) parameter real k1_6 = 0.0;
    (* type="instance" *) parameter real k1_7 = 0.0;
    (* type="instance" *) parameter real k1_8 = 0.0;
    (* type="instance" *) parameter real k1_9 = 0.0;
    (* type="instance" *) parameter real k1_10 = 0.0;
    (* type="instance" *) parameter real k1_11 = 0.0;
    (* type="instance" *) parameter real k1_12 = 0.0;
    (* type="instance" *) parameter real k1_13 = 0.0;
    (* type="instance" *) parameter real k1_14 = 0.0;
    (* type="instance" *) parameter real k1_15 = 0.0;
    (* type="instance" *) parameter real k2_0 = 0.0;
    (* type="instance" *) parameter real k2_1 = 0.0;
    (* type="instance" *) parameter real k2_2 = 0.0;
    (* type="instance" *) parameter real k2_3 = 0.0;
    (* type="instance" *) parameter real k2_4 = 0.0;
    (* type="instance" *) parameter real k2_5 = 0.0;
    (* type="instance" *) parameter real k2_6 = 0.0;
    (* type="instance" *) parameter real k2_7 = 0.0;
    (* type="instance" *) parameter real k2_8 = 0.0;
    (* type="instance" *) parameter real k2_9 = 0.0;
    (* type="instance" *) parameter real k2_10 = 0.0;
    (* type="instance" *) parameter real k2_11 = 0.0;
    (* type="instance" *) parameter real k2_12 = 0.0;
    (* type="instance" *) parameter real k2_13 = 0.0;
    (* type="instance" *) parameter real k2_14 = 0.0;
    (* type="instance" *) parameter real k2_15 = 0.0;
    (* type="instance" *) parameter real k3_0 = 0.0;
    (* type="instance" *) parameter real k3_1 = 0.0;
    (* type="instance" *) parameter real k3_2 = 0.0;
    (* type="instance" *) parameter real k3_3 = 0.0;
    (* type="instance" *) parameter real k3_4 = 0.0;
    (* type="instance" *) parameter real k3_5 = 0.0;
    (* type="instance" *) parameter real k3_6 = 0.0;
    (* type="instance" *) parameter real k3_7 = 0.0;
    (* type="instance" *) parameter real k3_8 = 0.0;
    (* type="instance" *) parameter real k3_9 = 0.0;
    (* type="instance" *) parameter real k3_10 = 0.0;
    (* type="instance" *) parameter real k3_11 = 0.0;
    (* type="instance" *) parameter real k3_12 = 0.0;
    (* type="instance" *) parameter real k3_13 = 0.0;
    (* type="instance" *) parameter real k3_14 = 0.0;
    (* type="instance" *) parameter real k3_15 = 0.0;

    // delay and pole of the path from vctrl to frequency, none at 0
    (* type="instance" *) parameter real control_delay = 0.0 from [0:inf);
    (* type="instance" *) parameter real control_pole = 0.0 from [0:inf);

    // feedback edge, drive and time step near edges
    (* type="instance" *) parameter real fb_edge = 15e-12 from (0:inf);
    (* type="instance" *) parameter real rout = 50.0 from (0:inf);
    (* type="instance" *) parameter real edge_window = 10e-12 from (0:inf);
    (* type="instance" *) parameter real edge_step = 1e-12 from (0:inf);

    // divider reset and start ramp
    (* type="instance" *) parameter real reset_time = 20e-12 from (0:inf);
    (* type="instance" *) parameter real ramp = 1e-12 from (0:inf);
    (* type="instance" *) parameter real cscale = 1e-12 from (0:inf);

    real vin, v, swing, w0, w1, w2, w3, running, reset, enabled, ratio, latency, weight;
    real f0, f1, f2, f3, f4, f5, f6, f7, f8, f9, f10, f11, f12, f13, f14, f15;
    real m01, m23, m45, m67, m89, m1011, m1213, m1415, m0123, m4567, m891011, m12131415, m0to7, m8to15;
    real x, beyond, frequency, rate, gate, sharp, level, period, since, until, bound;

    analog begin
        swing = V(vdd, vss);

        // control path exp(-s*T)/(1 + s*tau), as in the module vco
        vin = V(vctrl, vss);
        I(lagged) <+ ddt(0.5 * control_delay * (V(lagged) + vin)) + V(lagged);
        I(filtered) <+ ddt(control_pole * (V(filtered) + vin + 2.0 * V(lagged))) + V(filtered);
        v = vin + 2.0 * V(lagged) + V(filtered);

        // frequency of every band at v
        x = min(max(v, vmin), vmax) - vcenter;
        beyond = v - vcenter - x;
        f0 = `CUBIC(fcenter0, k1_0, k2_0, k3_0);
        f1 = `CUBIC(fcenter1, k1_1, k2_1, k3_1);
        f2 = `CUBIC(fcenter2, k1_2, k2_2, k3_2);
        f3 = `CUBIC(fcenter3, k1_3, k2_3, k3_3);
        f4 = `CUBIC(fcenter4, k1_4, k2_4, k3_4);
        f5 = `CUBIC(fcenter5, k1_5, k2_5, k3_5);
        f6 = `CUBIC(fcenter6, k1_6, k2_6, k3_6);
        f7 = `CUBIC(fcenter7, k1_7, k2_7, k3_7);
        f8 = `CUBIC(fcenter8, k1_8, k2_8, k3_8);
        f9 = `CUBIC(fcenter9, k1_9, k2_9, k3_9);
        f10 = `CUBIC(fcenter10, k1_10, k2_10, k3_10);
        f11 = `CUBIC(fcenter11, k1_11, k2_11, k3_11);
        f12 = `CUBIC(fcenter12, k1_12, k2_12, k3_12);
        f13 = `CUBIC(fcenter13, k1_13, k2_13, k3_13);
        f14 = `CUBIC(fcenter14, k1_14, k2_14, k3_14);
        f15 = `CUBIC(fcenter15, k1_15, k2_15, k3_15);

        // select the band by its code bits, LSB first
        w0 = `LEVEL(band0);
        w1 = `LEVEL(band1);
        w2 = `LEVEL(band2);
        w3 = `LEVEL(band3);
        m01 = f0 + w0 * (f1 - f0);
        m23 = f2 + w0 * (f3 - f2);
        m45 = f4 + w0 * (f5 - f4);
        m67 = f6 + w0 * (f7 - f6);
        m89 = f8 + w0 * (f9 - f8);
        m1011 = f10 + w0 * (f11 - f10);
        m1213 = f12 + w0 * (f13 - f12);
        m1415 = f14 + w0 * (f15 - f14);
        m0123 = m01 + w1 * (m23 - m01);
        m4567 = m45 + w1 * (m67 - m45);
        m891011 = m89 + w1 * (m1011 - m89);
        m12131415 = m1213 + w1 * (m1415 - m1213);
        m0to7 = m0123 + w2 * (m4567 - m0123);
        m8to15 = m891011 + w2 * (m12131415 - m891011);
        frequency = m0to7 + w3 * (m8to15 - m0to7);

        // division ratio from its code, and the divider's latency after release
        ratio = `LEVEL(n0) + 2.0 * `LEVEL(n1) + 4.0 * `LEVEL(n2)
                + 8.0 * `LEVEL(n3) + 16.0 * `LEVEL(n4);
        ratio = max(ratio, 1.0);
        latency = 8.0 * (1.0 + `LEVEL(n4));

        // Integrate the feedback phase in cycles. In reset it relaxes to
        // -latency/N, so the first rising edge after release comes latency
        // ring cycles later, as in the transistor divider. The drive is ramped
        // in over the first picosecond so that the operating point holds.
        reset = `LEVEL(div_rst);
        enabled = `LEVEL(en);
        weight = min($abstime / ramp, 1.0);
        running = enabled * (1.0 - reset) * weight;
        rate = max(frequency, 0.0) / ratio;
        I(phase) <+ cscale * ddt(V(phase));
        I(phase) <+ -cscale * running * rate;
        I(phase) <+ cscale * (reset / reset_time) * (V(phase) + latency / ratio);
        I(phase) <+ cscale * 1e-9 * V(phase);

        // Divided output from the phase, held low before its first cycle by a
        // gate that switches where the sine part is already low.
        gate = 0.5 * (1.0 + tanh(30.0 * (V(phase) + 0.25)));
        sharp = 2.0 * 1.0986 / (2.0 * `M_PI * max(rate, 1e6) * fb_edge);
        level = swing * gate * 0.5 * (1.0 + tanh(sharp * sin(2.0 * `M_PI * V(phase))));
        I(fb, vss) <+ (V(fb, vss) - level) / rout;

        // Bound the time step near each rising edge, whose time the phase
        // gives in advance, so that bridges and flops see it within
        // edge_step. Falling edges time nothing, and a held divider has none.
        period = 1.0 / max(running * rate, 1e6);
        since = (V(phase) - floor(V(phase))) * period;
        until = period - since;
        if (running < 1e-3)
            bound = 1.0;
        else if (since < edge_window || until < edge_window)
            bound = edge_step;
        else
            bound = max(until - edge_window, edge_step);
        $bound_step(bound);
    end
endmodule
