// lo_vco: LC tank of the VCO with its varactors and cross-coupled pair
//
// Two inductor halves with series loss run from the tank nodes to a centre tap with its shunt
// capacitance. The tank holds a differential fixed capacitance, a capacitance from each node to
// ground, the varactors' charge law and series resistance, and the pair's drain current law, fed
// from a tail current.
// Node voltages are taken from the oscillating tank level, which the varactors and the pair see.
`include "disciplines.vams"

module lo_vco(p, n, ctrl);
inout p, n, ctrl;
electrical p, n, ctrl;
// centre tap, and the inductor currents held as voltages over a scale resistance
electrical ct, flow_p, flow_n;
// varactor charge nodes, behind each varactor's series resistance
electrical well_p, well_n;

// inductor, differential, and the series loss of each half
parameter real ind = 4e-9 from (0:inf);
parameter real rs = 3.8 from [0:inf);
// fixed capacitance and loss across the tank, and capacitance and loss from each node to ground
parameter real cfix = 600e-15 from [0:inf);
parameter real gp = 0;
parameter real cside = 100e-15 from [0:inf);
parameter real gside = 0 from [0:inf);
// centre-tap capacitance and loss, and the tail current
parameter real cct = 2e-12 from (0:inf);
parameter real gct = 0 from [0:inf);
parameter real itail = 2.5e-3 from [0:inf);
// varactor of one side: C(v) = cmin + cstep (1 + tanh((v - vstep) / vwidth)) / 2
parameter real cmin = 50e-15 from [0:inf);
parameter real cstep = 100e-15 from [0:inf);
parameter real vstep = 0.3;
parameter real vwidth = 0.2 from (0:inf);
// varactor series resistance: rlow below the step, rhigh above it, and a peak of rpeak at vpeak
parameter real rlow = 6 from (0:inf);
parameter real rhigh = 12 from (0:inf);
parameter real rpeak = 30 from [0:inf);
parameter real vpeak = 0.4;
parameter real wpeak = 0.2 from (0:inf);
// oscillating tank level that the varactor wells and the pair see
parameter real level = 0.7;
// pair device: k (S(vg - vt)^2 - S(vg - vt - alpha vd)^2) (1 + lambda vd) / (1 + theta S(vg - vt)),
// S(x) = 2 vs ln(1 + exp(x / 2 vs))
parameter real kp = 0.09 from (0:inf);
parameter real vt = 0.74;
parameter real vs = 0.044 from (0:inf);
parameter real alpha = 1.3 from (0:inf);
parameter real lambda = 0.4 from [0:inf);
parameter real theta = 6 from [0:inf);

// flow node scale
localparam real scale = 1e3;

real vp, vn;

// ln(cosh(x)), written so that it cannot overflow
analog function real log_cosh;
    input x;
    real x;
    begin
        log_cosh = abs(x) + ln(1 + exp(-2 * abs(x))) - ln(2);
    end
endfunction

// closed-form integral of C(v) from 0
analog function real charge;
    input v, cmin, cstep, vstep, vwidth;
    real v, cmin, cstep, vstep, vwidth;
    begin
        charge = cmin * v + 0.5 * cstep * (v + vwidth * (log_cosh((v - vstep) / vwidth)
                 - log_cosh(-vstep / vwidth)));
    end
endfunction

// varactor series resistance against its own voltage
analog function real series;
    input v, rlow, rhigh, rpeak, vpeak, wpeak, vstep, vwidth;
    real v, rlow, rhigh, rpeak, vpeak, wpeak, vstep, vwidth, x;
    begin
        x = min(max((v - vpeak) / wpeak, -300), 300);
        series = rlow + 0.5 * (rhigh - rlow) * (1 + tanh((v - vstep) / vwidth))
                 + rpeak / (cosh(x) * cosh(x));
    end
endfunction

// smooth ramp, 2 vs ln(1 + exp(x / 2 vs))
analog function real ramp;
    input x, vs;
    real x, vs;
    begin
        ramp = 0.5 * (x + abs(x)) + 2 * vs * ln(1 + exp(-abs(x) / (2 * vs)));
    end
endfunction

// drain current of one pair device
analog function real drain;
    input vg, vd, kp, vt, vs, alpha, lambda, theta;
    real vg, vd, kp, vt, vs, alpha, lambda, theta, forward, reverse;
    begin
        forward = ramp(vg - vt, vs);
        reverse = ramp(vg - vt - alpha * vd, vs);
        drain = kp * (forward * forward - reverse * reverse) * (1 + lambda * vd) / (1 + theta * forward);
    end
endfunction

analog begin
    // inductor halves to the centre tap
    I(p, ct) <+ V(flow_p) / scale;
    I(flow_p) <+ (ddt(0.5 * ind * V(flow_p) / scale) + rs * V(flow_p) / scale - V(p, ct)) / scale;
    I(n, ct) <+ V(flow_n) / scale;
    I(flow_n) <+ (ddt(0.5 * ind * V(flow_n) / scale) + rs * V(flow_n) / scale - V(n, ct)) / scale;

    // centre tap and tail
    I(ct) <+ ddt(cct * V(ct)) + gct * V(ct) - itail;

    // fixed capacitances and loss
    I(p, n) <+ ddt(cfix * V(p, n)) + gp * V(p, n);
    I(p) <+ ddt(cside * V(p)) + gside * V(p);
    I(n) <+ ddt(cside * V(n)) + gside * V(n);

    // varactors, gates on ctrl and wells on the tank through their series resistance
    vp = V(ctrl) - level - V(well_p);
    vn = V(ctrl) - level - V(well_n);
    I(ctrl, well_p) <+ ddt(charge(vp, cmin, cstep, vstep, vwidth));
    I(ctrl, well_n) <+ ddt(charge(vn, cmin, cstep, vstep, vwidth));
    I(well_p, p) <+ V(well_p, p) / series(vp, rlow, rhigh, rpeak, vpeak, wpeak, vstep, vwidth);
    I(well_n, n) <+ V(well_n, n) / series(vn, rlow, rhigh, rpeak, vpeak, wpeak, vstep, vwidth);

    // cross-coupled pair, each gate on the other node
    I(p) <+ drain(level + V(n), level + V(p), kp, vt, vs, alpha, lambda, theta);
    I(n) <+ drain(level + V(p), level + V(n), kp, vt, vs, alpha, lambda, theta);
end

endmodule
