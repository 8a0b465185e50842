// -----------------------------------------------------------------------------
// decayshaper.va  behavioural model of the readout channel
// -----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

// The defaults are the typical corner's parameters from the model bench on the
// schematic (signoff sim signoff/decayshaper.toml model --corner typical).
// vdd, level_width, g_srst (the 48 kohm SRST line), q_srst, tau_hold and
// b_floor are not extracted. Every state is a deviation from rest, so the rest
// levels live in vin_dc and vout_base alone.

module decayshaper_model(in, out, pd, srst, bias, vss);
    inout in, out, pd, srst, bias, vss;
    electrical in, out, pd, srst, bias, vss;

    // internal states
    electrical csa, series, rest, slope_d, int1, inner_1a, inner_1b, int2, inner_2a, inner_2b, power;

    // -------------------------------------------------------------------------
    // Parameters
    // -------------------------------------------------------------------------

    // control levels
    parameter real vdd         = 1.2         from (0:inf);
    parameter real level_width = 0.02        from (0:inf);

    // charge-sensitive amplifier
    parameter real vin_dc      = 0.7845;
    parameter real cf          = 230.1e-15   from (0:inf);
    parameter real tau_f       = 11.45e-6    from (0:inf);
    parameter real cin         = 1.798e-12   from [0:inf);
    parameter real a0          = 12528       from (0:inf);
    parameter real tau_a       = 4.781e-6    from (0:inf);
    parameter real g_srst      = 20.8e-6     from [0:inf);
    parameter real q_srst      = 0;

    // differentiator, an amplifier with Cd into its summing node and Cfb || Rf
    parameter real k_d         = -17.31;
    parameter real tau_d       = 0.3431e-6   from (0:inf);
    parameter real tau_dp      = 64.78e-9    from [0:inf);
    parameter real tau_hold    = 10e-9       from (0:inf);

    // gm-C integrators
    parameter real k_1         = 2.271;
    parameter real tau_1       = 0.4014e-6   from (0:inf);
    parameter real tau_1p      = 54.91e-9    from [0:inf);
    parameter real k_2         = -2.271;
    parameter real tau_2       = 0.4249e-6   from (0:inf);
    parameter real tau_2p      = 56.75e-9    from [0:inf);

    // follower
    parameter real k_fol       = 0.8625;
    parameter real vout_base   = 0.3338;

    // noise at the CSA input
    parameter real en_white    = 1.373e-9    from [0:inf);
    parameter real kf_flicker  = 2.849e-12   from [0:inf);
    parameter real i_shot      = 1.893e-9    from [0:inf);

    // wake-up
    parameter real tau_b       = 0.2761e-6   from (0:inf);
    parameter real b_floor     = 0.01        from (0:1);

    real pd_level, srst_level, b, gm_scale, x, y_d;

    analog begin

        // control levels
        pd_level   = 0.5*(1 + tanh((V(pd, vss) - 0.5*vdd)/level_width));
        srst_level = 0.5*(1 + tanh((V(srst, vss) - 0.5*vdd)/level_width));

        // reference start-up
        // b is 0 in power-down and 1 once the reference has settled.
        I(power, vss) <+ tau_b*ddt(V(power, vss)) + V(power, vss) - (1 - pd_level);
        b        = V(power, vss);
        gm_scale = b_floor + (1 - b_floor)*b;
        V(bias, vss) <+ b;

        // series noise of the amplifier input, on a 1 ohm branch
        I(series, vss) <+ V(series, vss);
        I(series, vss) <+ white_noise(en_white*en_white, "series_white");
        I(series, vss) <+ flicker_noise(kf_flicker, 1, "series_flicker");

        // amplifier, gain -a0 b with one pole
        I(csa, vss) <+ tau_a*ddt(V(csa, vss))
                       + V(csa, vss) - vin_dc + a0*b*(V(in, vss) - vin_dc - V(series, vss));

        // feedback capacitor, continuous reset and SRST resistance
        I(in, csa) <+ ddt(cf*V(in, csa));
        I(in, csa) <+ (cf/tau_f)*V(in, csa);
        I(in, csa) <+ srst_level*g_srst*V(in, csa);

        // input capacitance, parallel noise and SRST charge injection
        I(in, vss) <+ ddt(cin*V(in, vss));
        I(in, vss) <+ white_noise(2*`P_Q*i_shot, "parallel_shot");
        I(in, vss) <+ q_srst*ddt(srst_level);

        // differentiator, k s tau / (1 + s tau + s^2 tau tau_dp)
        // tau_dp is the stage amplifier's own response. rest is the CSA output
        // low-passed by the stage, and SRST pulls it onto the CSA output within
        // tau_hold, which holds the stage at rest.
        x = V(csa, vss) - vin_dc;
        I(rest, vss) <+ ddt(V(rest, vss)) - V(slope_d, vss);
        I(slope_d, vss) <+ tau_d*tau_dp*ddt(V(slope_d, vss)) + tau_d*V(slope_d, vss)
                           + (1 + srst_level*tau_d/tau_hold)*(V(rest, vss) - x);
        y_d = (1 - srst_level)*k_d*tau_d*V(slope_d, vss);

        // integrators, k / (1 + s tau (1 + s tau_p)^2)
        // C dV/dt = Gm (k u - V), where Gm reaches the output through the two
        // mirror poles of the transconductor. Every time constant follows the
        // bias through gm_scale.
        I(inner_1a, vss) <+ tau_1p*ddt(V(inner_1a, vss))
                            + gm_scale*(V(inner_1a, vss) - (k_1*y_d - V(int1, vss)));
        I(inner_1b, vss) <+ tau_1p*ddt(V(inner_1b, vss)) + gm_scale*(V(inner_1b, vss) - V(inner_1a, vss));
        I(int1, vss) <+ tau_1*ddt(V(int1, vss)) - gm_scale*V(inner_1b, vss);

        I(inner_2a, vss) <+ tau_2p*ddt(V(inner_2a, vss))
                            + gm_scale*(V(inner_2a, vss) - (k_2*V(int1, vss) - V(int2, vss)));
        I(inner_2b, vss) <+ tau_2p*ddt(V(inner_2b, vss)) + gm_scale*(V(inner_2b, vss) - V(inner_2a, vss));
        I(int2, vss) <+ tau_2*ddt(V(int2, vss)) - gm_scale*V(inner_2b, vss);

        // follower
        V(out, vss) <+ b*vout_base + k_fol*V(int2, vss);
    end
endmodule
