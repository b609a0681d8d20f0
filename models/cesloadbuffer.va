// cesloadbuffer behavioural model

`include "disciplines.vams"
`include "constants.vams"

// The small-signal equivalent circuit of a three-stage DFCFC amplifier, after
// Fig. 4(b) of "Three-Stage Large Capacitive Load Amplifier with
// Damping-Factor-Control Frequency Compensation" (Leung, Mok, Ki and Sin,
// IEEE Journal of Solid-State Circuits, 2000). Internal node voltages are
// deviations from the operating point, and the pins carry absolute voltages,
// so the model follows its input in unity-gain feedback. The node tail is the
// exception: it follows the inputs' common mode.
module cesloadbuffer(inp, inn, out, ref);
    inout inp, inn, out, ref;
    electrical inp, inn, out, ref;
    electrical v1, v2, d4, vn, mirror, tail, sink, cm1_plate;
    branch (cm1_plate, out) cm1_switch;

    // Input stage and slew limit
    parameter real gm1 = 0.84e-3 from (0:inf);
    parameter real r1 = 10e6 from (0:inf);
    parameter real cp1 = 1e-12 from [0:inf);
    parameter real itail = 90e-6 from (0:inf);
    parameter real f_mirror = 6e6 from (0:inf);
    parameter real c_tail = 9e-12 from (0:inf);

    // Non-inverting second stage
    parameter real gm2 = 2.2e-3 from (0:inf);
    parameter real r2 = 200e3 from (0:inf);
    parameter real cp2 = 1.7e-12 from [0:inf);
    parameter real g_sink = 50e-6 from (0:inf);
    parameter real c_sink = 0.3e-12 from (0:inf);

    // Output stage and feedforward transistor
    parameter real gm3 = 10e-3 from (0:inf);
    parameter real gmf2 = 10e-3 from [0:inf);
    parameter real r3 = 50e3 from (0:inf);
    parameter real cp3 = 1e-12 from [0:inf);

    // Compensation
    parameter real cm1 = 74e-12 from [0:inf);
    parameter real r_cm1 = 0 from [0:inf);
    parameter real gm4 = 0.3e-3 from [0:inf);
    parameter real r4 = 200e3 from (0:inf);
    parameter real cp4 = 0.1e-12 from [0:inf);
    parameter real cm2 = 20e-12 from [0:inf);

    // Input noise: white density in V^2/Hz, flicker density at 1 Hz in V^2
    // with its power of frequency
    parameter real sv_white = 1e-16 from [0:inf);
    parameter real sv_flicker = 1e-12 from [0:inf);
    parameter real flicker_exponent = 1 from (0:inf);

    real i_inp, i_inn;

    analog begin
        // Input noise across one ohm
        I(vn, ref) <+ V(vn, ref);
        I(vn, ref) <+ white_noise(sv_white, "white");
        I(vn, ref) <+ flicker_noise(sv_flicker, flicker_exponent, "flicker");

        // Pair, each side limited to half the tail current
        // Each side's current follows its input against the common source,
        // tail. The tail's capacitance holds that node while the inputs' common
        // mode moves, so above its pole the inn side carries more of the loop's
        // signal, and through the mirror.
        i_inp = 0.5 * itail * tanh(2 * gm1 * (V(inp, ref) + V(vn, ref) - V(tail, ref)) / itail);
        i_inn = 0.5 * itail * tanh(2 * gm1 * (V(inn, ref) - V(tail, ref)) / itail);
        I(tail, ref) <+ c_tail * ddt(V(tail, ref)) - i_inp - i_inn;

        // First stage, inverting from inp
        // The inp side drives v1 directly and the inn side through the NMOS
        // mirror, whose pole delays it. The node mirror holds the mirrored
        // current as a voltage across one ohm.
        I(mirror, ref) <+ V(mirror, ref) + i_inn + ddt(V(mirror, ref)) / (2 * `M_PI * f_mirror);
        I(v1, ref) <+ i_inp + V(mirror, ref);
        I(v1, ref) <+ V(v1, ref) / r1 + cp1 * ddt(V(v1, ref));

        // Cm1 with its switch's resistance in series
        I(v1, cm1_plate) <+ cm1 * ddt(V(v1, cm1_plate));
        V(cm1_switch) <+ r_cm1 * I(cm1_switch);

        // Second stage, non-inverting
        I(v2, ref) <+ -gm2 * V(v1, ref);
        I(v2, ref) <+ V(v2, ref) / r2 + cp2 * ddt(V(v2, ref));

        // Gate of the second stage's sink
        // Its gate-drain capacitance couples v2 onto the gate's diode, so v2's
        // conductance rises by up to g_sink above the gate's pole.
        I(v2, sink) <+ c_sink * ddt(V(v2, sink));
        I(sink, ref) <+ g_sink * V(sink, ref);

        // Output stage and feedforward, both inverting
        I(out, ref) <+ gm3 * V(v2, ref) + gmf2 * V(v1, ref);
        I(out, ref) <+ V(out, ref) / r3 + cp3 * ddt(V(out, ref));

        // Damping-factor control on the second stage's output
        I(d4, ref) <+ gm4 * V(v2, ref);
        I(d4, ref) <+ V(d4, ref) / r4 + cp4 * ddt(V(d4, ref));
        I(d4, v2) <+ cm2 * ddt(V(d4, v2));
    end
endmodule
