// Behavioural ring oscillator

`include "constants.vams"
`include "disciplines.vams"

module vco_model(vdd, vss, ref, vctrl, band0, band1, band2, band3, run, out_div, out_buf);
inout vdd, vss, ref, vctrl, band0, band1, band2, band3, run, out_div, out_buf;
electrical vdd, vss, ref, vctrl, band0, band1, band2, band3, run, out_div, out_buf;
electrical x, y, tune, wake;

// Geometric curve, used for every band that the table leaves at zero
parameter real f_low = 1.45e9 from (0:inf);
parameter real f_high = 3.6e9 from (0:inf);
parameter real kvco = 0.55 from [0:inf);

// Fitted curve: frequency of each band at control voltages v0, v1 and v2
parameter real v0 = 0.15 from (-inf:inf);
parameter real v1 = 0.35 from (-inf:inf);
parameter real v2 = 0.55 from (-inf:inf);
parameter real f0_0 = 0 from [0:inf), f0_1 = 0 from [0:inf), f0_2 = 0 from [0:inf);
parameter real f1_0 = 0 from [0:inf), f1_1 = 0 from [0:inf), f1_2 = 0 from [0:inf);
parameter real f2_0 = 0 from [0:inf), f2_1 = 0 from [0:inf), f2_2 = 0 from [0:inf);
parameter real f3_0 = 0 from [0:inf), f3_1 = 0 from [0:inf), f3_2 = 0 from [0:inf);
parameter real f4_0 = 0 from [0:inf), f4_1 = 0 from [0:inf), f4_2 = 0 from [0:inf);
parameter real f5_0 = 0 from [0:inf), f5_1 = 0 from [0:inf), f5_2 = 0 from [0:inf);
parameter real f6_0 = 0 from [0:inf), f6_1 = 0 from [0:inf), f6_2 = 0 from [0:inf);
parameter real f7_0 = 0 from [0:inf), f7_1 = 0 from [0:inf), f7_2 = 0 from [0:inf);
parameter real f8_0 = 0 from [0:inf), f8_1 = 0 from [0:inf), f8_2 = 0 from [0:inf);
parameter real f9_0 = 0 from [0:inf), f9_1 = 0 from [0:inf), f9_2 = 0 from [0:inf);
parameter real f10_0 = 0 from [0:inf), f10_1 = 0 from [0:inf), f10_2 = 0 from [0:inf);
parameter real f11_0 = 0 from [0:inf), f11_1 = 0 from [0:inf), f11_2 = 0 from [0:inf);
parameter real f12_0 = 0 from [0:inf), f12_1 = 0 from [0:inf), f12_2 = 0 from [0:inf);
parameter real f13_0 = 0 from [0:inf), f13_1 = 0 from [0:inf), f13_2 = 0 from [0:inf);
parameter real f14_0 = 0 from [0:inf), f14_1 = 0 from [0:inf), f14_2 = 0 from [0:inf);
parameter real f15_0 = 0 from [0:inf), f15_1 = 0 from [0:inf), f15_2 = 0 from [0:inf);

// Tuning pole between vctrl and frequency; 0 leaves it out
parameter real pole = 0 from [0:inf);

// Fixed trapezoidal step to pre-warp for; 0 leaves the frequency as it is. While the ring
// runs, the step is held at or below it, so that a deck can take longer steps in standby.
parameter real trap_step = 0 from [0:inf);

// Ring periods from the rising run to the first rising output edge
parameter real restart = 0.25 from [0:inf);

parameter real sharpness = 8 from (0:inf);
parameter real rout = 100 from (0:inf);
parameter real step_edge = 0.5e-12 from (0:inf);
parameter real window = 0.15 from (0:1);

real supply, band, f_mid, f, omega, on, going, radius2, damping, level, tau, control;
real idle, held, remaining;
real low, middle, high, slope0, slope1, curve;
integer index;

analog begin
    supply = V(vdd, vss);

    // Read band bits and run at mid-rail
    band = (V(band0, vss) > supply / 2 ? 1 : 0) + (V(band1, vss) > supply / 2 ? 2 : 0)
         + (V(band2, vss) > supply / 2 ? 4 : 0) + (V(band3, vss) > supply / 2 ? 8 : 0);
    index = band;
    on = V(run, vss) > supply / 2 ? 1 : 0;

    // Lag the control voltage by the ring's own tuning pole
    tau = pole > 0 ? 1 / (`M_TWO_PI * pole) : 0;
    I(tune) <+ 1e-12 * (tau * ddt(V(tune)) + V(tune) - V(vctrl, vss));
    control = V(tune);

    // This band's table
    low = 0; middle = 0; high = 0;
    if (index == 0) begin low = f0_0; middle = f0_1; high = f0_2; end
    else if (index == 1) begin low = f1_0; middle = f1_1; high = f1_2; end
    else if (index == 2) begin low = f2_0; middle = f2_1; high = f2_2; end
    else if (index == 3) begin low = f3_0; middle = f3_1; high = f3_2; end
    else if (index == 4) begin low = f4_0; middle = f4_1; high = f4_2; end
    else if (index == 5) begin low = f5_0; middle = f5_1; high = f5_2; end
    else if (index == 6) begin low = f6_0; middle = f6_1; high = f6_2; end
    else if (index == 7) begin low = f7_0; middle = f7_1; high = f7_2; end
    else if (index == 8) begin low = f8_0; middle = f8_1; high = f8_2; end
    else if (index == 9) begin low = f9_0; middle = f9_1; high = f9_2; end
    else if (index == 10) begin low = f10_0; middle = f10_1; high = f10_2; end
    else if (index == 11) begin low = f11_0; middle = f11_1; high = f11_2; end
    else if (index == 12) begin low = f12_0; middle = f12_1; high = f12_2; end
    else if (index == 13) begin low = f13_0; middle = f13_1; high = f13_2; end
    else if (index == 14) begin low = f14_0; middle = f14_1; high = f14_2; end
    else if (index == 15) begin low = f15_0; middle = f15_1; high = f15_2; end

    if (low > 0 && middle > 0 && high > 0) begin
        // Parabola through the three points, carried on by its end slopes outside them
        slope0 = (middle - low) / (v1 - v0);
        slope1 = (high - middle) / (v2 - v1);
        curve = (slope1 - slope0) / (v2 - v0);
        if (control < v0)
            f = low + (slope0 + curve * (v0 - v1)) * (control - v0);
        else if (control > v2)
            f = high + (slope0 + curve * (2 * v2 - v0 - v1)) * (control - v2);
        else
            f = low + slope0 * (control - v0) + curve * (control - v0) * (control - v1);
        f = max(f, 0.1 * middle);
    end else begin
        // Geometric curve, held positive below the control window
        f_mid = f_low * pow(f_high / f_low, band / 15);
        f = f_mid * max(1 + kvco * (control - supply / 2), 0.1);
    end
    omega = `M_TWO_PI * f;

    // The trapezoidal rule turns a resonator by 2 atan(omega h / 2) a step, so pre-warp for it
    if (trap_step > 0)
        omega = 2 / trap_step * tan(min(omega * trap_step / 2, 1.4));

    // The stopped resonator rests a quarter period before its first rising edge. A later first
    // edge holds it there for the periods in between, and an earlier one rests it further on.
    idle = max(restart - 0.25, 0);

    // Count ring periods since run rose, up to one past the hold; wake rests at zero while stopped
    I(wake) <+ 1e-12 * (ddt(V(wake)) - on * (V(wake) < idle + 1 ? f : 0) + (1 - on) * 5e10 * V(wake));
    held = `M_PI + `M_TWO_PI * max(0.25 - restart, 0);
    going = (on > 0 && V(wake) >= idle - 1e-6) ? 1 : 0;
    if (on > 0 && going == 0) begin
        remaining = (idle - V(wake)) / max(f, 1);
        $bound_step(max(remaining, 0.1e-12));
    end

    // Quadrature resonator with amplitude regulation toward radius 1
    radius2 = V(x) * V(x) + V(y) * V(y);
    damping = 0.02 * omega * (1 - radius2);
    I(x) <+ 1e-12 * (ddt(V(x)) + going * (omega * V(y) - damping * V(x)) + (1 - going) * 5e10 * (V(x) - cos(held)));
    I(y) <+ 1e-12 * (ddt(V(y)) + going * (-omega * V(x) - damping * V(y)) + (1 - going) * 5e10 * (V(y) - sin(held)));
    if (going > 0 && trap_step > 0)
        $bound_step(trap_step);

    // Square the phase into rail-to-rail taps
    level = supply * 0.5 * (1 + tanh(sharpness * V(x)));
    I(out_div, vss) <+ (V(out_div, vss) - level) / rout;
    I(out_buf, vss) <+ (V(out_buf, vss) - level) / rout;

    // Take short steps across each edge so that the divider's bridge times it closely
    if (abs(V(x)) < window)
        $bound_step(step_edge);
end
endmodule
