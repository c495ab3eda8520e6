// Continuous-time behavioural model of the ARELA recording channel.

`include "constants.vams"
`include "disciplines.vams"

module arela_channel(inp, inr, out, vref, iref, en, settle, t0, t1, t2, t3, t4, vdd, vss);
    inout inp, inr, out, vref, iref, en, settle, t0, t1, t2, t3, t4, vdd, vss;
    electrical inp, inr, out, vref, iref, en, settle, t0, t1, t2, t3, t4, vdd, vss;
    electrical gp;     // non-inverting input node of the OTA
    electrical ideal;  // preamplifier output with an ideal OTA
    electrical pre;    // preamplifier output
    electrical stage;  // gain-stage amplifier output before the swing limit
    electrical bias;   // reference current over iref_nominal
    electrical noisy;  // OTA noise voltage, referred to its input
    electrical lag;    // OTA noise low-passed at the high-pass corner
    electrical pseudo; // pseudo-resistor noise current over its conductance
    electrical settled;  // pseudo-resistor noise at the preamplifier output

    // PREAMPLIFIER
    parameter real cin = 42e-12 from (0:inf);
    parameter real cf = 400e-15 from (0:inf);
    parameter real g_pseudo = 5e-11 from (0:inf);        // pseudo-resistor conductance
    parameter real g_settle = 1e-6 from (0:inf);         // closed settle switch
    parameter real f_preamp = 100e3 from (0:inf);        // closed-loop bandwidth

    // GAIN STAGE
    parameter real r2_over_r1 = 9 from (0:inf);
    parameter real a_open = 100 from (1:inf);            // open-loop DC gain
    parameter real gbw_ref = 75e3 from (0:inf);          // gm1/(2 pi Cc) at igain_ref
    parameter real igain_ref = 1e-6 from (0:inf);
    parameter real gbw_exponent = 1 from (0:2];

    // BIAS AND TRIM DAC
    parameter real iref_nominal = 1e-6 from (0:inf);
    parameter real dac_unit = 1.0 / 63 from (0:inf);     // DAC unit current over the reference current
    parameter real dac_fixed = 31 from [0:inf);          // units on at code 0
    parameter real r_iref = 500e3 from (0:inf);
    parameter real tau_bias = 2e-6 from (0:inf);

    // OUTPUT AND SUPPLY
    parameter real headroom_low = 0.08 from [0:inf);
    parameter real headroom_high = 0.08 from [0:inf);
    parameter real r_out = 1e3 from (0:inf);
    parameter real i_preamp = 4.6e-6 from [0:inf);       // at iref_nominal
    parameter real i_gain_fixed = 0;
    parameter real i_gain_ratio = 1.7 from [0:inf);      // gain-stage supply over its DAC current

    // NOISE DENSITIES IN V^2/Hz, S(f) = white + flicker / f
    parameter real noise_white = 0 from [0:inf);         // OTA, at its input
    parameter real noise_flicker = 0 from [0:inf);
    parameter real pseudo_white = 0 from [0:inf);        // pseudo-resistors, at the output below the corner
    parameter real pseudo_flicker = 0 from [0:inf);

    parameter real v_logic = 0.02 from (0:inf);
    parameter real v_soft = 0.01 from (0:inf);

    // Internal states are written as currents of scale k_state per volt or per volt and second,
    // so that their residuals sit far above the simulator's abstol. Every state with a ddt term
    // is a branch to vss, because ngspice's .noise drops the reactive part of a branch to ground.
    localparam real k_state = 1e-6;

    real supply, on, closed, settle_on, code, reference, igain, gbw, wu, beta, g_feedback;
    real level, low, high, limited, excess_high, excess_low, pre_noise;

    analog function real logic_level;
        input v, supply, width;
        real v, supply, width;
        logic_level = 0.5 * (1 + tanh((v - supply / 2) / width));
    endfunction

    analog function real softplus;
        input z, width;
        real z, width;
        if (z / width > 40)
            softplus = z;
        else
            softplus = width * ln(1 + exp(z / width));
    endfunction

    analog begin
        supply = V(vdd, vss);

        // DIGITAL INPUTS
        on = logic_level(V(en, vss), supply, v_logic);
        settle_on = logic_level(V(settle, vss), supply, v_logic);
        closed = 1 - (1 - settle_on) * on;    // the settle switches stay closed in power-down
        code = logic_level(V(t0, vss), supply, v_logic)
             + 2 * logic_level(V(t1, vss), supply, v_logic)
             + 4 * logic_level(V(t2, vss), supply, v_logic)
             + 8 * logic_level(V(t3, vss), supply, v_logic)
             + 16 * logic_level(V(t4, vss), supply, v_logic);

        // REFERENCE AND DAC
        I(iref, vss) <+ V(iref, vss) / r_iref;
        reference = max(V(iref, vss), 0) / r_iref;
        I(bias, vss) <+ k_state * (V(bias, vss) - on * reference / iref_nominal + tau_bias * ddt(V(bias, vss)));
        igain = dac_unit * (dac_fixed + 2 * code) * max(V(bias, vss), 0) * iref_nominal;

        // PREAMPLIFIER
        // The inverting input follows gp, and the OTA supplies the charge of the inverting Cin.
        g_feedback = g_pseudo + closed * g_settle;
        I(inr, gp) <+ cin * ddt(V(inr, gp));
        I(gp, vref) <+ cf * ddt(V(gp, vref)) + g_feedback * V(gp, vref);
        I(inp, vss) <+ cin * ddt(V(inp, gp));
        I(ideal, vss) <+ k_state * (ddt(V(ideal, gp)) + g_feedback / cf * V(ideal, gp)
                                    + cin / cf * ddt(V(inp, gp)));

        // NOISE
        // The OTA noise sees a gain of 1 + (Cin/Cf) s/(s + g/Cf), and the pseudo-resistor noise is
        // low-passed at g/Cf. Both enter through low-passed nodes without a ddt, since .noise carries
        // no noise through a ddt of a noise node.
        I(noisy) <+ V(noisy);
        I(noisy) <+ white_noise(noise_white, "ota_white");
        I(noisy) <+ flicker_noise(noise_flicker, 1, "ota_flicker");
        I(lag, vss) <+ k_state * (ddt(V(lag, vss)) + g_feedback / cf * (V(lag, vss) - V(noisy)));
        I(pseudo) <+ V(pseudo);
        I(pseudo) <+ white_noise(pseudo_white, "pseudo_white");
        I(pseudo) <+ flicker_noise(pseudo_flicker, 1, "pseudo_flicker");
        I(settled, vss) <+ k_state * (ddt(V(settled, vss)) + g_feedback / cf * (V(settled, vss) - V(pseudo)));
        pre_noise = (1 + cin / cf) * V(noisy) - cin / cf * V(lag, vss) + V(settled, vss);

        I(pre, vss) <+ k_state * 1e6 * (V(pre, ideal) - pre_noise + ddt(V(pre, vss)) / (`M_TWO_PI * f_preamp));

        // GAIN STAGE
        beta = 1 / (1 + r2_over_r1);
        gbw = gbw_ref * pow(max(igain, 1e-15) / igain_ref, gbw_exponent);
        wu = `M_TWO_PI * gbw;
        level = V(stage, vref);
        low = V(vss, vref) + headroom_low;
        high = V(vdd, vref) - headroom_high;
        excess_high = softplus(level - high, v_soft);
        excess_low = softplus(low - level, v_soft);
        limited = level - excess_high + excess_low;
        I(stage, vss) <+ k_state * (ddt(level) + wu / a_open * level - wu * (V(pre, vref) - beta * limited)
                               + 1e6 * (excess_high - excess_low) + 1e6 * (1 - on) * level);

        // OUTPUT, PARKED AT VREF IN POWER-DOWN
        I(out, vss) <+ (V(out, vref) - on * limited) / r_out;

        // SUPPLY
        I(vdd, vss) <+ max(V(bias, vss), 0) * (i_preamp + i_gain_fixed) + i_gain_ratio * igain;
    end
endmodule
