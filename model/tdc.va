`include "disciplines.vams"
`include "constants.vams"
`include "levels.vams"

`define THRESHOLD(taps) `LEVEL(sin(`M_TWO_PI * (late - ((taps) * step + offset) / period)) / knee)
`define DRIVE(node, level) I(node, vss) <+ (V(node, vss) - V(vdd, vss) * (level)) / rout

// A flop reads high when the feedback edge lags the reference edge by more than its threshold,
// tap k at (k - 8) step + offset, with tap 8 as the sign. Each threshold is a sine of the phase
// difference, so it wraps half a reference period away as the arbiter does.
module phase_tdc_thresholds(vdd, vss, ref_phase, fb_phase, q0, q1, q2, q3, q4, q5, q6, q7,
        q8, q9, q10, q11, q12, q13, q14, q15, sign);
    inout vdd, vss, q0, q1, q2, q3, q4, q5, q6, q7, q8, q9, q10, q11, q12, q13, q14, q15, sign;
    input ref_phase, fb_phase;
    electrical vdd, vss, ref_phase, fb_phase, q0, q1, q2, q3, q4, q5, q6, q7;
    electrical q8, q9, q10, q11, q12, q13, q14, q15, sign;

    parameter real step = 8p from (0:inf);
    parameter real offset = 0;
    parameter real period = 10n from (0:inf);
    // width of a threshold, far below a step
    parameter real width = 0.05p from (0:inf);
    parameter real rout = 100 from (0:inf);

    real late, knee;

    analog begin
        late = V(ref_phase) - V(fb_phase);
        knee = `M_TWO_PI * width / period;
        `DRIVE(q0, `THRESHOLD(-8));
        `DRIVE(q1, `THRESHOLD(-7));
        `DRIVE(q2, `THRESHOLD(-6));
        `DRIVE(q3, `THRESHOLD(-5));
        `DRIVE(q4, `THRESHOLD(-4));
        `DRIVE(q5, `THRESHOLD(-3));
        `DRIVE(q6, `THRESHOLD(-2));
        `DRIVE(q7, `THRESHOLD(-1));
        `DRIVE(sign, `THRESHOLD(0));
        `DRIVE(q8, `THRESHOLD(1));
        `DRIVE(q9, `THRESHOLD(2));
        `DRIVE(q10, `THRESHOLD(3));
        `DRIVE(q11, `THRESHOLD(4));
        `DRIVE(q12, `THRESHOLD(5));
        `DRIVE(q13, `THRESHOLD(6));
        `DRIVE(q14, `THRESHOLD(7));
        `DRIVE(q15, `THRESHOLD(8));
    end
endmodule

// reference clock at the tdc and the logic, from its own phase; shift is a relative frequency step
module phase_reference(vdd, vss, shift, phase, ref_clk);
    inout vdd, vss, phase, ref_clk;
    input shift;
    electrical vdd, vss, shift, phase, ref_clk, count;

    parameter real frequency = 100M from (0:inf);
    // phase at time zero, in cycles
    parameter real start = 0;
    parameter real rise = 100p from (0:inf);
    parameter real rout = 200 from (0:inf);

    real sharpness;

    analog begin
        I(count) <+ 1p * ddt(V(count)) - 1p * frequency * (1 + V(shift, vss));
        I(phase) <+ V(phase) - V(count) - start;
        sharpness = 2.2 / (`M_TWO_PI * frequency * rise);
        I(ref_clk, vss) <+ (V(ref_clk, vss)
            - V(vdd, vss) * `LEVEL(sharpness * sin(`M_TWO_PI * V(phase)))) / rout;
    end
endmodule
