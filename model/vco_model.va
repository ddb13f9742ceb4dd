// Behavioural ring oscillator

`include "constants.vams"
`include "disciplines.vams"

module vco_model(vdd, vss, vctrl, band0, band1, band2, band3, run, out_div, out_buf);
inout vdd, vss, vctrl, band0, band1, band2, band3, run, out_div, out_buf;
electrical vdd, vss, vctrl, band0, band1, band2, band3, run, out_div, out_buf;
electrical x, y;

parameter real f_low = 1.45e9 from (0:inf);
parameter real f_high = 3.6e9 from (0:inf);
parameter real kvco = 0.55 from [0:inf);
parameter real sharpness = 8 from (0:inf);
parameter real rout = 100 from (0:inf);
parameter real step_edge = 0.5e-12 from (0:inf);
parameter real window = 0.15 from (0:1);

real supply, band, f_mid, f, omega, on, radius2, damping, level;

analog begin
    supply = V(vdd, vss);

    // Read band bits and run at mid-rail
    band = (V(band0, vss) > supply / 2 ? 1 : 0) + (V(band1, vss) > supply / 2 ? 2 : 0)
         + (V(band2, vss) > supply / 2 ? 4 : 0) + (V(band3, vss) > supply / 2 ? 8 : 0);
    on = V(run, vss) > supply / 2 ? 1 : 0;

    // Tuning curve, held positive below the control window
    f_mid = f_low * pow(f_high / f_low, band / 15);
    f = f_mid * max(1 + kvco * (V(vctrl, vss) - supply / 2), 0.1);
    omega = `M_TWO_PI * f;

    // Quadrature resonator with amplitude regulation toward radius 1
    radius2 = V(x) * V(x) + V(y) * V(y);
    damping = 0.02 * omega * (1 - radius2);
    I(x) <+ 1e-12 * (ddt(V(x)) + on * (omega * V(y) - damping * V(x)) + (1 - on) * 5e10 * (V(x) + 1));
    I(y) <+ 1e-12 * (ddt(V(y)) + on * (-omega * V(x) - damping * V(y)) + (1 - on) * 5e10 * V(y));

    // Square the phase into rail-to-rail taps
    level = supply * 0.5 * (1 + tanh(sharpness * V(x)));
    I(out_div, vss) <+ (V(out_div, vss) - level) / rout;
    I(out_buf, vss) <+ (V(out_buf, vss) - level) / rout;

    // Take short steps across each edge so that the divider's bridge times it closely
    if (abs(V(x)) < window)
        $bound_step(step_edge);
end
endmodule
