`include "disciplines.vams"
`include "constants.vams"

`include "levels.vams"

// Adler's equation for the divider's phase theta against a third of the dco's:
//   d(theta)/dt = 2 pi (f_free - f_dco / 3) - omega_lock sin(theta)
// with omega_lock = 2 pi lock, so the divider holds while |f_free - f_dco / 3| < lock
module phase_ilfd(vdd, vss, k0, k1, k2, dco_phase, dco_freq, theta, phase, freq);
    inout vdd, vss, theta, phase, freq;
    input k0, k1, k2, dco_phase, dco_freq;
    electrical vdd, vss, k0, k1, k2, dco_phase, dco_freq, theta, phase, freq;

    // free-running frequency and one-sided lock range of each tank code, at the output
    parameter real free0 = 1.060G from (0:inf);
    parameter real free1 = 1.045G from (0:inf);
    parameter real free2 = 1.030G from (0:inf);
    parameter real free3 = 1.015G from (0:inf);
    parameter real free4 = 1.000G from (0:inf);
    parameter real free5 = 0.985G from (0:inf);
    parameter real free6 = 0.970G from (0:inf);
    parameter real free7 = 0.955G from (0:inf);
    parameter real lock0 = 20M from [0:inf);
    parameter real lock1 = 20M from [0:inf);
    parameter real lock2 = 20M from [0:inf);
    parameter real lock3 = 20M from [0:inf);
    parameter real lock4 = 20M from [0:inf);
    parameter real lock5 = 20M from [0:inf);
    parameter real lock6 = 20M from [0:inf);
    parameter real lock7 = 20M from [0:inf);

    real b0, b1, b2, w0, w1, w2, w3, w4, w5, w6, w7, free, lock, injected;

    // each code is weighted by its bits, so a code change passes smoothly between table entries
    analog begin
        b0 = `BIT(k0);
        b1 = `BIT(k1);
        b2 = `BIT(k2);
        w0 = (1 - b2) * (1 - b1) * (1 - b0);
        w1 = (1 - b2) * (1 - b1) * b0;
        w2 = (1 - b2) * b1 * (1 - b0);
        w3 = (1 - b2) * b1 * b0;
        w4 = b2 * (1 - b1) * (1 - b0);
        w5 = b2 * (1 - b1) * b0;
        w6 = b2 * b1 * (1 - b0);
        w7 = b2 * b1 * b0;
        free = w0 * free0 + w1 * free1 + w2 * free2 + w3 * free3
            + w4 * free4 + w5 * free5 + w6 * free6 + w7 * free7;
        lock = w0 * lock0 + w1 * lock1 + w2 * lock2 + w3 * lock3
            + w4 * lock4 + w5 * lock5 + w6 * lock6 + w7 * lock7;
        injected = 1e9 * V(dco_freq) / 3;

        I(theta) <+ 1p * ddt(V(theta)) - 1p * `M_TWO_PI * (free - injected - lock * sin(V(theta)));
        I(phase) <+ V(phase) - V(dco_phase) / 3 - V(theta) / `M_TWO_PI;
        I(freq) <+ V(freq) - 1e-9 * (free - lock * sin(V(theta)));
    end
endmodule
