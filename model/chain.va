`include "disciplines.vams"
`include "constants.vams"

`include "levels.vams"

module phase_chain(vdd, vss, restart, ilfd_phase, ilfd_freq, anchor, fb_phase, fb_clk);
    inout vdd, vss, anchor, fb_phase, fb_clk;
    input restart, ilfd_phase, ilfd_freq;
    electrical vdd, vss, restart, ilfd_phase, ilfd_freq, anchor, fb_phase, fb_clk;

    parameter real ratio = 10 from (0:inf);
    // the first feedback edge comes on divider edge floor(a - boundary) + latency, where a is
    // the divider phase at the fall of restart, in cycles from a rising zero crossing
    parameter real latency = 11 from [1:inf);
    parameter real boundary = 0.5 from [0:1);
    // divider zero crossing to fb_clk, output buffer branch and chain together
    parameter real delay = 400p from [0:inf);
    parameter real rise = 100p from (0:inf);
    parameter real nominal = 100M from (0:inf);
    parameter real rout = 200 from (0:inf);
    parameter real track = 1n from (0:inf);

    real held, frequency, start, chain_phase, sharpness;

    // While restart is high the anchor follows the divider phase, led by its own lag, and it holds
    // once restart falls. Its integer part is the divider edge the chain counts from, so every
    // feedback edge sits on a divider edge as in the dividers.
    analog begin
        held = `BIT(restart);
        frequency = 1e9 * V(ilfd_freq);
        I(anchor) <+ 1p * ddt(V(anchor)) - 1p * held * (V(ilfd_phase) + track * frequency - V(anchor)) / track;

        start = floor(V(anchor) - boundary) + latency;
        chain_phase = (V(ilfd_phase) - start) / ratio - delay * frequency / ratio;
        I(fb_phase) <+ V(fb_phase) - chain_phase;

        sharpness = 2.2 / (`M_TWO_PI * nominal * rise);
        I(fb_clk, vss) <+ (V(fb_clk, vss) - V(vdd, vss) * (1 - held)
            * `LEVEL(sharpness * sin(`M_TWO_PI * chain_phase))) / rout;
    end
endmodule
