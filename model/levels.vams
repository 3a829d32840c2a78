// logistic form of 0.5 + 0.5 tanh(x): OpenVAF 23.5 folds 2 * (0.5 + 0.5 * tanh(x)) wrongly
// when it is added to another such term, so every level and bank bit goes through this one
`ifndef LEVEL
`define LEVEL(x) (1 / (1 + exp(-2 * min(max(x, -40), 40))))
`define BIT(node) `LEVEL((V(node, vss) - 0.5 * V(vdd, vss)) / 50m)
`endif
