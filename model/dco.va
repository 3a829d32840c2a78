`include "disciplines.vams"

// a bank bit counts as set above half the supply; the 50 mV knee keeps the
// capacitance smooth so that the solver never sees a step
`define BIT(node) (0.5 + 0.5 * tanh((V(node, vss) - 0.5 * V(vdd, vss)) / 50m))

module dco(vdd, vss, vbp, c0, c1, c2, c3, c4, c5, c6, f0, f1, f2, f3, f4, f5, f6, f7,
        f8, f9, f10, f11, f12, f13, f14, f15, f16, f17, f18, f19, f20, f21, f22, f23,
        f24, f25, f26, f27, f28, f29, f30, f31, f32, f33, f34, f35, f36, f37, f38, f39,
        f40, f41, f42, f43, f44, f45, f46, f47, f48, f49, f50, f51, f52, f53, f54, f55,
        f56, f57, f58, f59, f60, f61, f62, f63, outp, outn);
    inout vdd, vss, vbp, outp, outn;
    input c0, c1, c2, c3, c4, c5, c6;
    input f0, f1, f2, f3, f4, f5, f6, f7, f8, f9, f10, f11, f12, f13, f14, f15;
    input f16, f17, f18, f19, f20, f21, f22, f23, f24, f25, f26, f27, f28, f29, f30, f31;
    input f32, f33, f34, f35, f36, f37, f38, f39, f40, f41, f42, f43, f44, f45, f46, f47;
    input f48, f49, f50, f51, f52, f53, f54, f55, f56, f57, f58, f59, f60, f61, f62, f63;
    electrical vdd, vss, vbp, outp, outn, current;
    electrical c0, c1, c2, c3, c4, c5, c6;
    electrical f0, f1, f2, f3, f4, f5, f6, f7, f8, f9, f10, f11, f12, f13, f14, f15;
    electrical f16, f17, f18, f19, f20, f21, f22, f23, f24, f25, f26, f27, f28, f29, f30, f31;
    electrical f32, f33, f34, f35, f36, f37, f38, f39, f40, f41, f42, f43, f44, f45, f46, f47;
    electrical f48, f49, f50, f51, f52, f53, f54, f55, f56, f57, f58, f59, f60, f61, f62, f63;

    // tank
    parameter real l = 1.52n from (0:inf);
    // the fixed part is cfix because c0 is already a port name
    parameter real cfix = 1.5051p from (0:inf);
    parameter real cc0 = 5.3f from [0:inf);
    parameter real cc1 = 10.6f from [0:inf);
    parameter real cc2 = 21.2f from [0:inf);
    parameter real cc3 = 42.4f from [0:inf);
    parameter real cc4 = 84.8f from [0:inf);
    parameter real cc5 = 169.6f from [0:inf);
    parameter real cc6 = 339.2f from [0:inf);
    parameter real cf = 0.1418f from [0:inf);
    parameter real q = 10 from (0:inf);

    // negative conductance
    parameter real ilim = 3m from (0:inf);
    parameter real gain = 3 from (1:inf);
    parameter real rcm = 1k from (0:inf);
    parameter real ccm = 20f from [0:inf);

    // vbp is left open because the model sets its own amplitude
    real vd, vmid, coarse, fine, ctank, rp, vlin;

    // the coil current is carried as a voltage on node current, 1 V per mA,
    // to keep its equation near the scale of the tank currents
    analog begin
        vd = V(outp, outn);
        vmid = 0.5 * V(vdd, vss);

        coarse = cc0 * `BIT(c0) + cc1 * `BIT(c1) + cc2 * `BIT(c2)
            + cc3 * `BIT(c3) + cc4 * `BIT(c4) + cc5 * `BIT(c5) + cc6 * `BIT(c6);
        fine = `BIT(f0) + `BIT(f1) + `BIT(f2) + `BIT(f3)
            + `BIT(f4) + `BIT(f5) + `BIT(f6) + `BIT(f7)
            + `BIT(f8) + `BIT(f9) + `BIT(f10) + `BIT(f11)
            + `BIT(f12) + `BIT(f13) + `BIT(f14) + `BIT(f15)
            + `BIT(f16) + `BIT(f17) + `BIT(f18) + `BIT(f19)
            + `BIT(f20) + `BIT(f21) + `BIT(f22) + `BIT(f23)
            + `BIT(f24) + `BIT(f25) + `BIT(f26) + `BIT(f27)
            + `BIT(f28) + `BIT(f29) + `BIT(f30) + `BIT(f31)
            + `BIT(f32) + `BIT(f33) + `BIT(f34) + `BIT(f35)
            + `BIT(f36) + `BIT(f37) + `BIT(f38) + `BIT(f39)
            + `BIT(f40) + `BIT(f41) + `BIT(f42) + `BIT(f43)
            + `BIT(f44) + `BIT(f45) + `BIT(f46) + `BIT(f47)
            + `BIT(f48) + `BIT(f49) + `BIT(f50) + `BIT(f51)
            + `BIT(f52) + `BIT(f53) + `BIT(f54) + `BIT(f55)
            + `BIT(f56) + `BIT(f57) + `BIT(f58) + `BIT(f59)
            + `BIT(f60) + `BIT(f61) + `BIT(f62) + `BIT(f63);
        ctank = cfix + coarse - cf * fine;
        rp = q * sqrt(l / ctank);
        vlin = ilim * rp / gain;

        I(outp, outn) <+ ddt(ctank * vd) + vd / rp - ilim * tanh(vd / vlin) + 1m * V(current);
        I(current) <+ 1m * (ddt(l * 1m * V(current)) - vd);

        I(outp, vss) <+ (V(outp, vss) - vmid) / rcm + ddt(ccm * V(outp, vss));
        I(outn, vss) <+ (V(outn, vss) - vmid) / rcm + ddt(ccm * V(outn, vss));
    end
endmodule
