// Behavioural ring: a phase integrator whose frequency follows the fitted F(vctrl)
`include "disciplines.vams"
`include "constants.vams"

module tupelo_ring_model(vctrl, ckp, ckn);
    inout vctrl, ckp, ckn;
    electrical vctrl, ckp, ckn;
    electrical phase;

    // F(v) = f0 + f1 (v - vc) + f2 (v - vc)^2, fitted per band and corner
    parameter real f0 = 4.8e9;
    parameter real f1 = 4.8e9;
    parameter real f2 = 0.0;
    parameter real vc = 0.35;
    parameter real vdd = 0.7;
    parameter real fmin = 0.5e9;
    parameter real sharpness = 4.0;

    real dv, frequency, wave;

    analog begin
        dv = V(vctrl) - vc;
        frequency = max(f0 + f1 * dv + f2 * dv * dv, fmin);

        // phase in gigacycles; a quadrature oscillator would warp the frequency
        // under trap integration. The small conductance gives the operating
        // point a phase of zero and moves the phase by 1e-12 of a run.
        I(phase) <+ ddt(V(phase)) + 1e-6 * V(phase) - 1e-9 * frequency * min($abstime / 1e-12, 1.0);

        wave = tanh(sharpness * sin(2.0e9 * `M_PI * V(phase)));
        V(ckp) <+ 0.5 * vdd * (1.0 + wave);
        V(ckn) <+ 0.5 * vdd * (1.0 - wave);
    end
endmodule
