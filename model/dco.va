`include "disciplines.vams"
`include "constants.vams"

`include "levels.vams"

module phase_dco(vdd, vss, c0, c1, c2, c3, c4, c5, c6,
        f0, f1, f2, f3, f4, f5, f6, f7, f8, f9, f10, f11, f12, f13, f14, f15,
        f16, f17, f18, f19, f20, f21, f22, f23, f24, f25, f26, f27, f28, f29, f30, f31,
        f32, f33, f34, f35, f36, f37, f38, f39, f40, f41, f42, f43, f44, f45, f46, f47,
        f48, f49, f50, f51, f52, f53, f54, f55, f56, f57, f58, f59, f60, f61, f62, f63,
        detune, phase, freq, tap_clk);
    inout vdd, vss, phase, freq, tap_clk;
    input c0, c1, c2, c3, c4, c5, c6, detune;
    input f0, f1, f2, f3, f4, f5, f6, f7, f8, f9, f10, f11, f12, f13, f14, f15,
        f16, f17, f18, f19, f20, f21, f22, f23, f24, f25, f26, f27, f28, f29, f30, f31,
        f32, f33, f34, f35, f36, f37, f38, f39, f40, f41, f42, f43, f44, f45, f46, f47,
        f48, f49, f50, f51, f52, f53, f54, f55, f56, f57, f58, f59, f60, f61, f62, f63;
    electrical vdd, vss, phase, freq, tap_clk, detune;
    electrical c0, c1, c2, c3, c4, c5, c6;
    electrical f0, f1, f2, f3, f4, f5, f6, f7, f8, f9, f10, f11, f12, f13, f14, f15,
        f16, f17, f18, f19, f20, f21, f22, f23, f24, f25, f26, f27, f28, f29, f30, f31,
        f32, f33, f34, f35, f36, f37, f38, f39, f40, f41, f42, f43, f44, f45, f46, f47,
        f48, f49, f50, f51, f52, f53, f54, f55, f56, f57, f58, f59, f60, f61, f62, f63;

    // band frequency from 1 / f^2 = band0 + band1 coarse + band2 coarse^2, in ns^2
    parameter real band0 = 0.1322 from (0:inf);
    parameter real band1 = -1.9e-4;
    parameter real band2 = 0;
    // fine gain measured at fine_reference, scaled with the cube of the band frequency
    parameter real fine_gain = 115k from [0:inf);
    parameter real fine_reference = 3G from (0:inf);

    // tap clock, its delay from the tank and its edge
    parameter real tap_ratio = 32 from (0:inf);
    parameter real tap_delay = 250p from [0:inf);
    parameter real tap_edge = 100p from (0:inf);
    parameter real tap_nominal = 93.75M from (0:inf);
    parameter real rout = 200 from (0:inf);

    real coarse, fine, band, frequency, tap_phase, sharpness;

    // phase is in dco cycles and freq in GHz; detune is a relative frequency error
    analog begin
        coarse = `BIT(c0) + 2 * `BIT(c1) + 4 * `BIT(c2) + 8 * `BIT(c3)
            + 16 * `BIT(c4) + 32 * `BIT(c5) + 64 * `BIT(c6);
        fine = `BIT(f0) + `BIT(f1) + `BIT(f2) + `BIT(f3) + `BIT(f4) + `BIT(f5) + `BIT(f6) + `BIT(f7)
            + `BIT(f8) + `BIT(f9) + `BIT(f10) + `BIT(f11) + `BIT(f12) + `BIT(f13) + `BIT(f14) + `BIT(f15)
            + `BIT(f16) + `BIT(f17) + `BIT(f18) + `BIT(f19) + `BIT(f20) + `BIT(f21) + `BIT(f22) + `BIT(f23)
            + `BIT(f24) + `BIT(f25) + `BIT(f26) + `BIT(f27) + `BIT(f28) + `BIT(f29) + `BIT(f30) + `BIT(f31)
            + `BIT(f32) + `BIT(f33) + `BIT(f34) + `BIT(f35) + `BIT(f36) + `BIT(f37) + `BIT(f38) + `BIT(f39)
            + `BIT(f40) + `BIT(f41) + `BIT(f42) + `BIT(f43) + `BIT(f44) + `BIT(f45) + `BIT(f46) + `BIT(f47)
            + `BIT(f48) + `BIT(f49) + `BIT(f50) + `BIT(f51) + `BIT(f52) + `BIT(f53) + `BIT(f54) + `BIT(f55)
            + `BIT(f56) + `BIT(f57) + `BIT(f58) + `BIT(f59) + `BIT(f60) + `BIT(f61) + `BIT(f62) + `BIT(f63);
        band = 1.0e9 / sqrt(band0 + band1 * coarse + band2 * coarse * coarse);
        frequency = (band + fine * fine_gain * pow(band / fine_reference, 3)) * (1 + V(detune, vss));

        I(phase) <+ 1p * ddt(V(phase)) - 1p * frequency;
        I(freq) <+ V(freq) - 1e-9 * frequency;

        tap_phase = V(phase) / tap_ratio - tap_delay * frequency / tap_ratio;
        sharpness = 2.2 / (`M_TWO_PI * tap_nominal * tap_edge);
        I(tap_clk, vss) <+ (V(tap_clk, vss)
            - V(vdd, vss) * `LEVEL(sharpness * sin(`M_TWO_PI * tap_phase))) / rout;
    end
endmodule
