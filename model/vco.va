// Behavioural ring oscillator and feedback divider

`include "constants.vams"
`include "disciplines.vams"

module vco(vctrl, fb, out, vdd, vss);
    input vctrl;
    output fb, out;
    inout vdd, vss;
    electrical vctrl, fb, out, vdd, vss;
    electrical excess, lagged, filtered;

    // tuning curve f(vctrl) of one band, cubic about vcenter
    (* type="instance" *) parameter real fcenter = 4.0e9 from (0:inf);
    (* type="instance" *) parameter real vcenter = 0.35;
    (* type="instance" *) parameter real k1 = 5.3e9;
    (* type="instance" *) parameter real k2 = 0.0;
    (* type="instance" *) parameter real k3 = 0.0;
    (* type="instance" *) parameter real vmin = 0.15;
    (* type="instance" *) parameter real vmax = 0.55;

    // delay and pole of the path from vctrl to frequency, none at 0
    (* type="instance" *) parameter real control_delay = 0.0 from [0:inf);
    (* type="instance" *) parameter real control_pole = 0.0 from [0:inf);

    // phase reference, division and start phase
    (* type="instance" *) parameter real fnominal = 4.0e9 from (0:inf);
    (* type="instance" *) parameter integer ratio = 16 from [1:inf);
    (* type="instance" *) parameter real delay = 0.0;

    // output edges and drive
    (* type="instance" *) parameter real fb_edge = 15e-12 from (0:inf);
    (* type="instance" *) parameter real out_edge = 15e-12 from (0:inf);
    (* type="instance" *) parameter integer undivided = 0 from [0:1];
    (* type="instance" *) parameter real rout = 50.0 from (0:inf);

    // integrator scale and start ramp
    (* type="instance" *) parameter real cscale = 1e-12 from (0:inf);
    (* type="instance" *) parameter real ramp = 1e-12 from (0:inf);

    // time step near and between output edges
    (* type="instance" *) parameter real edge_window = 40e-12 from (0:inf);
    (* type="instance" *) parameter real edge_step = 5e-12 from (0:inf);

    real v, vin, dv, frequency, slope_low, slope_high, weight;
    real phase, sharp, sharp_out, level, swing;
    real half, since, until, bound;

    analog begin
        // The control path is exp(-s*T)/(1 + s*tau), with the delay as its
        // first-order Pade approximant (1 - s*T/2)/(1 + s*T/2), whose step
        // response starts the wrong way. The internal nodes hold deviations
        // from vctrl, so that an operating point or a uic start is settled.
        vin = V(vctrl, vss);
        I(lagged) <+ ddt(0.5 * control_delay * (V(lagged) + vin)) + V(lagged);
        I(filtered) <+ ddt(control_pole * (V(filtered) + vin + 2.0 * V(lagged))) + V(filtered);
        v = vin + 2.0 * V(lagged) + V(filtered);

        // tuning curve, linear beyond the fitted range
        slope_low = k1 + 2.0 * k2 * (vmin - vcenter) + 3.0 * k3 * (vmin - vcenter) * (vmin - vcenter);
        slope_high = k1 + 2.0 * k2 * (vmax - vcenter) + 3.0 * k3 * (vmax - vcenter) * (vmax - vcenter);
        if (v < vmin) begin
            dv = vmin - vcenter;
            frequency = fcenter + k1 * dv + k2 * dv * dv + k3 * dv * dv * dv + slope_low * (v - vmin);
        end else if (v > vmax) begin
            dv = vmax - vcenter;
            frequency = fcenter + k1 * dv + k2 * dv * dv + k3 * dv * dv * dv + slope_high * (v - vmax);
        end else begin
            dv = v - vcenter;
            frequency = fcenter + k1 * dv + k2 * dv * dv + k3 * dv * dv * dv;
        end

        // Integrate only the excess phase in cycles, so the state stays small
        // against the solver's relative tolerance. The drive is ramped in over
        // the first picosecond so that the operating point holds zero phase.
        weight = min($abstime / ramp, 1.0);
        I(excess) <+ cscale * ddt(V(excess));
        I(excess) <+ -cscale * (frequency - fnominal) * weight;
        I(excess) <+ cscale * 1e-9 * V(excess);

        // divided output from total phase
        phase = fnominal * ($abstime - delay) + V(excess);
        swing = V(vdd, vss);
        sharp = 2.0 * 1.0986 * ratio / (2.0 * `M_PI * fnominal * fb_edge);
        level = 0.5 * swing * (1.0 + tanh(sharp * sin(2.0 * `M_PI * phase / ratio)));
        I(fb, vss) <+ (V(fb, vss) - level) / rout;

        // undivided output
        if (undivided) begin
            sharp_out = 2.0 * 1.0986 / (2.0 * `M_PI * fnominal * out_edge);
            level = 0.5 * swing * (1.0 + tanh(sharp_out * sin(2.0 * `M_PI * phase)));
        end else begin
            level = 0.0;
        end
        I(out, vss) <+ (V(out, vss) - level) / rout;

        // Bound the time step from the edge times, which the phase gives in
        // advance. A long step that lands inside an edge of a kit flop's clock
        // fails to converge and never recovers at shorter steps.
        if (undivided)
            half = 0.5 / max(frequency, 0.01 * fnominal);
        else
            half = 0.5 * ratio / max(frequency, 0.01 * fnominal);
        if (undivided)
            since = 2.0 * phase - floor(2.0 * phase);
        else
            since = 2.0 * phase / ratio - floor(2.0 * phase / ratio);
        until = (1.0 - since) * half;
        since = since * half;
        if (since < edge_window || until < edge_window)
            bound = edge_step;
        else
            bound = max(until - edge_window, edge_step);
        $bound_step(bound);
    end
endmodule
