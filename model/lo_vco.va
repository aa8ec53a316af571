// lo_vco: differential LC tank of the VCO with varactors and a limiting pair
`include "disciplines.vams"

module lo_vco(p, n, ctrl);
inout p, n, ctrl;
electrical p, n, ctrl;
// inductor halves, currents held as voltages over a scale resistance
electrical mid_p, mid_n, flow_p, flow_n;

// inductor, differential, and the series loss of each half
parameter real ind = 4e-9 from (0:inf);
parameter real rs = 6.3 from [0:inf);
// fixed capacitance, differential, and any further parallel loss
parameter real cfix = 600e-15 from [0:inf);
parameter real gp = 0 from [0:inf);
// varactor of one side: C(v) = cmin + cstep (1 + tanh((v - vstep) / vwidth)) / 2
parameter real cmin = 50e-15 from [0:inf);
parameter real cstep = 100e-15 from [0:inf);
parameter real vstep = 0.3;
parameter real vwidth = 0.2 from (0:inf);
// oscillating tank level that the varactor wells see
parameter real level = 0.7;
// pair: each side's current against the other side's swing, slope gm, limited to ilimit
parameter real gm = 20e-3 from (0:inf);
parameter real ilimit = 1.25e-3 from (0:inf);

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

analog begin
    // inductor halves to the centre tap, which is this model's ground
    I(p) <+ V(flow_p) / scale;
    I(flow_p) <+ (ddt(0.5 * ind * V(flow_p) / scale) + rs * V(flow_p) / scale - V(p)) / scale;
    I(n) <+ V(flow_n) / scale;
    I(flow_n) <+ (ddt(0.5 * ind * V(flow_n) / scale) + rs * V(flow_n) / scale - V(n)) / scale;

    // fixed capacitance and loss
    I(p, n) <+ ddt(cfix * V(p, n)) + gp * V(p, n);

    // varactors, gates on ctrl and wells on the tank
    vp = V(ctrl) - level - V(p);
    vn = V(ctrl) - level - V(n);
    I(ctrl, p) <+ ddt(charge(vp, cmin, cstep, vstep, vwidth));
    I(ctrl, n) <+ ddt(charge(vn, cmin, cstep, vstep, vwidth));

    // cross-coupled pair, each side driven by the other side's swing
    // Each side draws its own current, so that a common-mode swing meets the pair's gm.
    I(p) <+ ilimit * tanh(gm * V(n) / ilimit);
    I(n) <+ ilimit * tanh(gm * V(p) / ilimit);
end

endmodule
