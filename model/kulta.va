// KULTA channel model

`include "constants.vams"
`include "disciplines.vams"

module kulta(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;

    // internal states, one node a state
    electrical quad, tia, tia_rate, hp, post, comp, arm;

    // gain code: 0 is GAIN 00, 1 is 01, 2 and 3 are 10 and 11
    parameter integer code = 0 from [0:3];

    // quad input
    parameter real r_in = 1 from (0:inf);
    parameter real level_in = 0;

    // quad and TIA
    parameter real zt = 1;
    parameter real gain_01 = 1 from (0:inf);
    parameter real gain_10 = 1 from (0:inf);
    parameter real cubic_00 = 0;
    parameter real cubic_01 = 0;
    parameter real cubic_10 = 0;
    parameter real delay_00 = 0 from [0:inf);
    parameter real delay_01 = 0 from [0:inf);
    parameter real delay_10 = 0 from [0:inf);
    parameter real f_tia = 1e9 from (0:inf);
    parameter real q_tia = 0.5 from (0:inf);

    // CR high-pass
    parameter real k_hp = 1 from (0:inf);
    parameter real tau_hp = 1e-9 from (0:inf);

    // post-amplifier
    parameter real gain_post = 1 from (0:inf);
    parameter real swing_post = 1 from (0:inf);
    parameter real tau_post = 1e-12 from (0:inf);
    parameter real offset_post = 0;

    // comparator
    parameter real gain_comp = 1;
    parameter real tau_comp = 1e-12 from (0:inf);
    parameter real offset_comp = 0;
    parameter real swing_out = 1 from (0:inf);
    parameter real level_out = 0;
    parameter real r_out = 1 from (0:inf);

    // arming comparator
    parameter real arm_threshold = 0;
    parameter real arm_width = 1e-3 from (0:inf);
    parameter real arm_hysteresis = 0 from [0:inf);
    parameter real tau_arm = 1e-12 from (0:inf);

    real current, gain, cubic, delay, w0, limited, armed, drive, signal;

    analog begin
        // input current through the quad's input resistance, half a side
        I(inp) <+ (V(inp) - level_in) / (0.5 * r_in);
        I(inn) <+ (V(inn) - level_in) / (0.5 * r_in);
        current = V(inp, inn) / r_in;

        // per-code gain and delay
        case (code)
            0: begin gain = 1; cubic = cubic_00; delay = delay_00; end
            1: begin gain = gain_01; cubic = cubic_01; delay = delay_01; end
            default: begin gain = gain_10; cubic = cubic_10; delay = delay_10; end
        endcase

        // large-signal gain of quad and TIA
        signal = zt * gain * (current + cubic * current * current * current);

        // first-order Pade delay: (1 - s d/2) / (1 + s d/2)
        I(quad) <+ V(quad) + 0.5 * delay * ddt(V(quad)) - signal + 0.5 * delay * ddt(signal);

        // TIA, two poles of natural frequency w0 and quality q_tia
        w0 = `M_TWO_PI * f_tia;
        I(tia) <+ V(tia_rate) - ddt(V(tia)) / w0;
        I(tia_rate) <+ V(tia) + V(tia_rate) / q_tia + ddt(V(tia_rate)) / w0 - V(quad);

        // CR high-pass
        I(hp) <+ V(hp) + tau_hp * ddt(V(hp)) - k_hp * tau_hp * ddt(V(tia));

        // post-amplifier, limiting by current steering, one pole
        limited = swing_post * tanh(gain_post * (V(hp) + offset_post) / swing_post);
        I(post) <+ V(post) + tau_post * ddt(V(post)) - limited;

        // comparator, limiter and one pole
        I(comp) <+ V(comp) + tau_comp * ddt(V(comp)) - tanh(gain_comp * (V(post) - offset_comp));

        // arming comparator on the TIA output, its threshold lowered once armed
        I(arm) <+ V(arm) + tau_arm * ddt(V(arm))
            - 0.5 * (1 + tanh((V(tia) - arm_threshold + arm_hysteresis * V(arm)) / arm_width));

        // output low while disarmed
        armed = V(arm);
        drive = swing_out * (armed * (1 + V(comp)) - 1);
        I(outp) <+ (V(outp) - level_out - 0.5 * drive) / r_out;
        I(outn) <+ (V(outn) - level_out + 0.5 * drive) / r_out;
    end
endmodule
