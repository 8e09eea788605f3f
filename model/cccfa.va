// CC-CFA behavioural model

`include "constants.vams"
`include "disciplines.vams"

module cccfa_va(vdd, vss, y, x, z, w, ib, ia);
    inout vdd, vss, y, x, z, w, ib, ia;
    electrical vdd, vss, y, x, z, w, ib, ia;

    // Lag of the I1 copy in volts, I1 after the pMOS mirror at 10 uA/V, and beta v(y) and the x-y voltage lagged
    electrical copy, late, ylate, xlate;

    parameter real alpha = 1.5 from (0:inf);
    parameter real kloop = 1 from (0:inf);
    parameter real beta = 0.9972 from (0:inf);
    parameter real gamma = 0.9937 from (0:inf);
    parameter real tau_c = 0 from [0:inf);
    parameter real q_c = 0 from [0:inf);
    parameter real tau_p = 0 from [0:inf);
    parameter real q_p = 0 from [0:inf);
    parameter real tau_y = 0 from [0:inf);
    parameter real q_y = 0 from [0:inf);
    parameter real tau_x = 0 from [0:inf);
    parameter real q_x = 0 from [0:inf);
    parameter real vx0 = 3.79e-3;
    parameter real rz = 51e6 from (0:inf);
    parameter real rw = 1241 from (0:inf);
    parameter real vw0 = 7.93e-3;
    parameter real cx = 0 from [0:inf);
    parameter real cz = 22.7e-15 from [0:inf);
    parameter real cw = 97e-15 from [0:inf);
    parameter real vib = 0.787 from [0:inf);
    parameter real rib = 257e3 from (0:inf);
    parameter real via = 0.795 from [0:inf);
    parameter real ria = 39.3e3 from (0:inf);
    parameter real idd = 102.6e-6 from [0:inf);
    parameter real isource = 113.8e-6 from (0:inf);
    parameter real ksink = 17.06 from (0:inf);
    parameter real ztop = 1.2 from (0:inf);
    parameter real zbottom = 0.138 from [0:inf);
    parameter real wtop = 0.459 from (0:inf);
    parameter real wbottom = 0.815 from [0:inf);

    // Limit the exponents
    // Exponents are rounded off over 0.1 near +-8 and continue with a slope beyond, so that every node keeps a
    // conductance. Inside the limits the law keeps its slope within 1e-4.
    localparam real round = 0.1;
    localparam real reach = 8;
    localparam real ifloor = 2e-12;
    localparam real gfloat = 1e-12;
    localparam real iscale = 1e-5;

    // Round off the limits of the core
    // The halves saturate over 0.2 in the exponent, z over 25 mV and w over 20 mV. At the operating point each
    // limit moves a current or w by less than 1e-6 of itself.
    localparam real knee_x = 0.2;
    localparam real knee_z = 25e-3;
    localparam real knee_w = 20e-3;

    real vt, v, lag, ib_pin, ia_pin, ib_current, bias, lag_c, lag_p, lag_y, lag_x, i1, i2, i1c, i1p;
    real source_top, sink_top, z_high, z_low, w_high, w_low, w_target, room_source, room_sink;

    analog function real ramp;
        input s, corner;
        real s, corner;
        begin
            ramp = 0.5 * (s + sqrt(s * s + corner * corner));
        end
    endfunction

    // Softplus, max(s, 0) rounded off over corner, written so that no exp overflows
    analog function real soft_ramp;
        input s, corner;
        real s, corner;
        begin
            soft_ramp = 0.5 * (s + abs(s)) + corner * ln(1 + exp(-abs(s) / corner));
        end
    endfunction

    // s held below top, with a corner of the given width
    analog function real ceiling;
        input s, top, corner;
        real s, top, corner;
        begin
            ceiling = s - soft_ramp(s - top, corner);
        end
    endfunction

    // 0 well below 0, 1 well above it
    analog function real smooth_step;
        input s, corner;
        real s, corner;
        begin
            smooth_step = 0.5 * (1 + tanh(s / corner));
        end
    endfunction

    analog function real limited_exp;
        input s, limit, corner;
        real s, limit, corner, over, under;
        begin
            over = ramp(s - limit, corner);
            under = ramp(-s - limit, corner);
            limited_exp = exp(s - over + under) * (1 + over) / (1 + under);
        end
    endfunction

    analog begin
        vt = $vt;

        // Draw the bias currents
        // Each pin stays a plain resistor with an offset, so that it sits near vdd less the offset while its sink
        // is still off instead of floating. Only the bias of the loop is kept above a few pA.
        ib_pin = (V(vdd, ib) - vib) / rib;
        ia_pin = (V(vdd, ia) - via) / ria;
        I(vdd, ib) <+ ib_pin;
        I(vdd, ia) <+ ia_pin;
        I(vdd, vss) <+ idd;

        // kloop is the loop halves' bias against 2IB, which the core's bias mirrors set a few percent low
        bias = ifloor + ramp(ib_pin, ifloor);
        ib_current = kloop * bias;

        // Scale each lag with the bias
        // Every lag is a node capacitance over a transconductance, part of which follows IB.
        lag_c = tau_c + q_c / bias;
        lag_p = tau_p + q_p / bias;
        lag_y = tau_y + q_y / bias;
        lag_x = tau_x + q_x / bias;

        // Lag beta v(y) by lag_y
        I(ylate, vss) <+ iscale * (V(ylate, vss) - beta * V(y, vss)) + iscale * lag_y * ddt(V(ylate, vss));

        // Lag the loop's view of the x-y voltage by lag_x
        // The core's x port looks inductive, and a lagged law gives it the same Rx (1 + s lag_x).
        I(xlate, vss) <+ iscale * (V(xlate, vss) - V(x, vss) + V(ylate, vss) + vx0)
                         + iscale * lag_x * ddt(V(xlate, vss));
        v = V(xlate, vss);

        // Form the translinear loop
        // The copy node holds how far the copy lags in volts, with I1c = 2IB exp(-(v + lag)/2VT). It is 0 at DC,
        // and I1 I1c = (2IB)^2 exp(-v/VT) holds for any lag below the limits.
        lag = V(copy, vss);
        i1c = 2 * ib_current * limited_exp(-(v + lag) / (2 * vt), reach, round);

        // Saturate each half where the core does
        // The core's source half stops near isource whatever IB is, and its sink half near ksink times its bias.
        source_top = ln(isource / (2 * ib_current));
        sink_top = ln(ksink);
        i1 = 2 * ib_current * limited_exp(ceiling((lag - v) / (2 * vt), source_top, knee_x), reach, round);
        i2 = 2 * ib_current * limited_exp(ceiling((v + lag) / (2 * vt), sink_top, knee_x), reach, round);

        // Lag the copy of I1 by tau_c
        I(copy, vss) <+ i1 - i1c - lag_c * ddt(i1c);
        I(copy, vss) <+ gfloat * V(copy, vss);

        // Lag I1 through the pMOS mirror by tau_p
        i1p = iscale * V(late, vss);
        I(late, vss) <+ i1p - i1 + lag_p * ddt(i1p);

        // Drive x, the source half from vdd and the sink half to vss
        // x keeps a leak to vss, so that it stays defined while both halves are saturated.
        I(vdd, x) <+ i1;
        I(x, vss) <+ i2;
        I(x, vss) <+ gfloat * V(x, vss);
        I(x, vss) <+ ddt(cx * V(x, vss));

        // Let each z half give out at the edge of the z range
        // The core's z current holds from zbottom above vss to ztop above y, where junctions clamp it.
        z_high = V(y, vss) + ztop;
        z_low = zbottom;
        room_source = smooth_step(z_high - V(z, vss), knee_z);
        room_sink = smooth_step(V(z, vss) - z_low, knee_z);

        // Mirror onto z, with its output resistance to the y level
        I(vdd, z) <+ alpha * i1p * room_source;
        I(z, vss) <+ alpha * i2 * room_sink;
        I(z, vss) <+ (V(z, vss) - V(y, vss)) / rz;
        I(z, vss) <+ ddt(cz * V(z, vss));

        // Buffer z onto w within the buffer's range
        // The top of the range rides on y, as the core's follower collectors do, and the bottom sits above vss.
        w_high = V(y, vss) + wtop;
        w_low = wbottom;
        w_target = gamma * V(z, vss) + vw0;
        w_target = w_target - soft_ramp(w_target - w_high, knee_w) + soft_ramp(w_low - w_target, knee_w);
        I(w, vss) <+ (V(w, vss) - w_target) / rw;
        I(w, vss) <+ ddt(cw * V(w, vss));
    end
endmodule
