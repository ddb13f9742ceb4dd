// Behavioural charge pump

`include "disciplines.vams"

module cp_model(vdd, vss, up, upb, dn, dnb, code0, code1, code2, code3, hold, out);
inout vdd, vss, up, upb, dn, dnb, code0, code1, code2, code3, hold, out;
electrical vdd, vss, up, upb, dn, dnb, code0, code1, code2, code3, hold, out;

parameter real iunit = 2.5e-6 / 24 from (0:inf);
parameter real slope = 6 from (0:inf);
parameter real headroom = 0.05 from (0:inf);

real supply, code, icp, source, sink, enable;

analog begin
    // Floor the supply so that a power-up ramp from zero does not divide by zero
    supply = max(V(vdd, vss), 0.1);

    // Current code from the bit voltages
    code = (V(code0, vss) > supply / 2 ? 1 : 0) + (V(code1, vss) > supply / 2 ? 2 : 0)
         + (V(code2, vss) > supply / 2 ? 4 : 0) + (V(code3, vss) > supply / 2 ? 8 : 0);
    icp = iunit * (16 + code);

    // Steer by the differential switch drive
    source = 0.5 * (1 + tanh(slope * V(up, upb) / supply));
    sink = 0.5 * (1 + tanh(slope * V(dn, dnb) / supply));
    enable = 0.5 * (1 - tanh(slope * (2 * V(hold, vss) - supply) / supply));

    // Fold the currents off as the output runs into either rail
    I(vdd, out) <+ enable * icp * source * tanh(max(V(vdd, out), 0) / headroom);
    I(out, vss) <+ enable * icp * sink * tanh(max(V(out, vss), 0) / headroom);
end
endmodule
