// Behavioural trim ladder

`include "disciplines.vams"

module ladder_model(vdd, vss, force0, force1, out);
inout vdd, vss, force0, force1, out;
electrical vdd, vss, force0, force1, out;

parameter real rstring = 12e3 from (0:inf);
parameter real ron = 1e3 from (0:inf);
parameter real slope = 12 from (0:inf);

real supply, bit0, bit1, sel35, sel50, sel65;

analog begin
    supply = max(V(vdd, vss), 0.1);

    // Decode force: 0 released, 1 the 0.35 tap, 2 the 0.50 tap, 3 the 0.65 tap
    bit0 = 0.5 * (1 + tanh(slope * (2 * V(force0, vss) - supply) / supply));
    bit1 = 0.5 * (1 + tanh(slope * (2 * V(force1, vss) - supply) / supply));
    sel35 = bit0 * (1 - bit1);
    sel50 = (1 - bit0) * bit1;
    sel65 = bit0 * bit1;

    // Each tap is the string's Thevenin source behind its gate's resistance
    I(out, vss) <+ sel35 * (V(out, vss) - 0.35 * supply) / (0.35 * 0.65 * rstring + ron)
                 + sel50 * (V(out, vss) - 0.50 * supply) / (0.25 * rstring + ron)
                 + sel65 * (V(out, vss) - 0.65 * supply) / (0.35 * 0.65 * rstring + ron);
end
endmodule
