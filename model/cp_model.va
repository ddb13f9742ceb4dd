// Behavioural charge pump

`include "disciplines.vams"

module cp_model(vdd, vss, up, upb, dn, dnb, code0, code1, code2, code3, hold, out);
inout vdd, vss, up, upb, dn, dnb, code0, code1, code2, code3, hold, out;
electrical vdd, vss, up, upb, dn, dnb, code0, code1, code2, code3, hold, out;

parameter real iunit = 250e-9 from (0:inf);
parameter integer base = 4 from [0:inf);
// Fitted up and down units, each 0 to take iunit, and the held leakage into out
parameter real iunit_up = 0 from [0:inf);
parameter real iunit_dn = 0 from [0:inf);
parameter real leak = 0 from (-inf:inf);
parameter real slope = 6 from (0:inf);
parameter real headroom = 0.05 from (0:inf);

real supply, code, icp_up, icp_dn, source, sink, enable;

analog begin
    // Floor the supply so that a power-up ramp from zero does not divide by zero
    supply = max(V(vdd, vss), 0.1);

    // Current code from the bit voltages
    code = (V(code0, vss) > supply / 2 ? 1 : 0) + (V(code1, vss) > supply / 2 ? 2 : 0)
         + (V(code2, vss) > supply / 2 ? 4 : 0) + (V(code3, vss) > supply / 2 ? 8 : 0);
    icp_up = (iunit_up > 0 ? iunit_up : iunit) * (base + code);
    icp_dn = (iunit_dn > 0 ? iunit_dn : iunit) * (base + code);

    // Steer by the differential switch drive
    source = 0.5 * (1 + tanh(slope * V(up, upb) / supply));
    sink = 0.5 * (1 + tanh(slope * V(dn, dnb) / supply));
    enable = 0.5 * (1 - tanh(slope * (2 * V(hold, vss) - supply) / supply));

    // Fold the currents off as the output runs into either rail
    I(vdd, out) <+ enable * icp_up * source * tanh(max(V(vdd, out), 0) / headroom);
    I(out, vss) <+ enable * icp_dn * sink * tanh(max(V(out, vss), 0) / headroom);

    // Leakage into the filter, positive toward vdd, folded off at the rails like the currents
    I(vdd, out) <+ leak * tanh(max(V(vdd, out), 0) / headroom) * tanh(max(V(out, vss), 0) / headroom);
end
endmodule
