`include "disciplines.vams"

`define BIT(node) (0.5 + 0.5 * tanh((V(node, vss) - 0.5 * V(vdd, vss)) / 50m))

module ilfd(vdd, vss, vbn, vbp, injp, injn, k0, k1, k2, outp, outn);
    inout vdd, vss, vbn, vbp, outp, outn;
    input injp, injn, k0, k1, k2;
    electrical vdd, vss, vbn, vbp, injp, injn, k0, k1, k2, outp, outn, current;

    // tank on ind_05_220, code 4 at 1.0 GHz
    parameter real l = 9.92n from (0:inf);
    parameter real cfix = 1.9919p from (0:inf);
    parameter real ck0 = 140.4f from [0:inf);
    parameter real ck1 = 280.8f from [0:inf);
    parameter real ck2 = 561.6f from [0:inf);
    parameter real q = 6 from (0:inf);

    // negative conductance
    parameter real ilim = 2.1m from (0:inf);
    parameter real gain = 3 from (1:inf);
    parameter real rcm = 1k from (0:inf);
    parameter real ccm = 20f from [0:inf);

    // injection strength and the knees of its two inputs
    parameter real iinj = 5m from [0:inf);
    parameter real vinj = 0.3 from (0:inf);
    parameter real vsquare = 0.5 from (0:inf);

    // vbn and vbp are left open because the model sets its own amplitude
    real vd, vmid, ctank, rp, vlin, square;

    // the product of the 3 GHz input with the square of the output holds the
    // only 1 GHz injection term, so the locking range follows Adler's relation
    // with iinj as its strength. Both factors saturate, because a bare cubic
    // term outgrows the tank loss and the amplitude runs away.
    analog begin
        vd = V(outp, outn);
        vmid = 0.5 * V(vdd, vss);
        ctank = cfix + ck0 * `BIT(k0) + ck1 * `BIT(k1) + ck2 * `BIT(k2);
        rp = q * sqrt(l / ctank);
        vlin = ilim * rp / gain;

        I(outp, outn) <+ ddt(ctank * vd) + vd / rp - ilim * tanh(vd / vlin) + 1m * V(current);
        square = tanh(vd / vsquare) * tanh(vd / vsquare);
        I(outp, outn) <+ -iinj * tanh(V(injp, injn) / vinj) * square;
        I(current) <+ 1m * (ddt(l * 1m * V(current)) - vd);

        I(outp, vss) <+ (V(outp, vss) - vmid) / rcm + ddt(ccm * V(outp, vss));
        I(outn, vss) <+ (V(outn, vss) - vmid) / rcm + ddt(ccm * V(outn, vss));
    end
endmodule
