`include "disciplines.vams"
`include "constants.vams"

// phase-domain ring stand-in: a limited quadrature pair whose frequency follows
// the fitted tuning curve, divided by ratio; out is a steep sine for a buffer
module oscillator(vtune, out);
    inout vtune, out;
    electrical vtune, out, x, y;
    parameter real f0 = 1e9;
    parameter real v0 = 0.85;
    parameter real k1 = 4e8;
    parameter real k2 = 0;
    parameter real k3 = 0;
    parameter real ratio = 1 from [1:inf);
    parameter real vhigh = 1.8;
    parameter real phase = 0;
    real dv, frequency, omega, radius;
    analog begin
        dv = V(vtune) - v0;
        frequency = max(f0 + dv * (k1 + dv * (k2 + dv * k3)), 1e7);
        omega = `M_TWO_PI * frequency / ratio;
        radius = V(x) * V(x) + V(y) * V(y);

        // scaled by 1e-9 to keep the currents near unity
        I(x) <+ 1e-9 * (ddt(V(x)) + omega * V(y) - 1e8 * (1 - radius) * V(x));
        I(y) <+ 1e-9 * (ddt(V(y)) - omega * V(x) - 1e8 * (1 - radius) * V(y));

        // start-up kick, sets the starting phase
        I(x) <+ -100 * cos(phase) * exp(-$abstime / 1e-11);
        I(y) <+ -100 * sin(phase) * exp(-$abstime / 1e-11);

        V(out) <+ 0.5 * vhigh * (1 + tanh(V(x) / 0.05));
    end
endmodule
