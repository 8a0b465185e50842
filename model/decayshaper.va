// -----------------------------------------------------------------------------
// decayshaper.va  behavioural model of the readout channel
// -----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

// The defaults are the typical corner's parameters, written by the model bench
// (signoff sim signoff/decayshaper.toml model --corner typical). Every state
// below is a deviation from rest, so the rest levels live in vin_dc and
// vout_base alone.

module decayshaper_model(in, out, pd, srst, bias, vss);
    inout in, out, pd, srst, bias, vss;
    electrical in, out, pd, srst, bias, vss;

    // internal states
    electrical csa, series, rest, int1, int2, power;

    // -------------------------------------------------------------------------
    // Parameters
    // -------------------------------------------------------------------------

    // control levels
    parameter real vdd         = 1.2       from (0:inf);
    parameter real level_width = 0.02      from (0:inf);

    // charge-sensitive amplifier
    parameter real vin_dc      = 0.65;
    parameter real cf          = 230e-15   from (0:inf);
    parameter real tau_f       = 12e-6     from (0:inf);
    parameter real cin         = 1.5e-12   from [0:inf);
    parameter real a0          = 1e4       from (0:inf);
    parameter real tau_a       = 1e-6      from (0:inf);
    parameter real g_srst      = 20e-6     from [0:inf);
    parameter real q_srst      = 0;

    // differentiator, an amplifier with Cd into its summing node and Cfb || Rf
    parameter real k_d         = -14;
    parameter real tau_d       = 0.42e-6   from (0:inf);
    parameter real tau_hold    = 10e-9     from (0:inf);

    // gm-C integrators
    parameter real k_1         = 2.25;
    parameter real tau_1       = 0.37e-6   from (0:inf);
    parameter real k_2         = -2.25;
    parameter real tau_2       = 0.37e-6   from (0:inf);

    // follower
    parameter real k_fol       = 0.9;
    parameter real vout_base   = 0.333;

    // noise at the CSA input
    parameter real en_white    = 1e-9      from [0:inf);
    parameter real kf_flicker  = 1e-12     from [0:inf);
    parameter real i_shot      = 1e-10     from [0:inf);

    // wake-up
    parameter real tau_b       = 0.3e-6    from (0:inf);
    parameter real b_floor     = 0.01      from (0:1);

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

        // differentiator
        // rest is the CSA output low-passed by Rf Cfb, and SRST pulls it onto
        // the CSA output within tau_hold, which holds the stage at rest.
        x = V(csa, vss) - vin_dc;
        I(rest, vss) <+ tau_d*ddt(V(rest, vss))
                        + (1 + srst_level*tau_d/tau_hold)*(V(rest, vss) - x);
        y_d = k_d*(x - V(rest, vss));

        // integrators, C dV/dt = Gm (k u - V) with Gm following the bias
        I(int1, vss) <+ tau_1*ddt(V(int1, vss)) + gm_scale*(V(int1, vss) - k_1*y_d);
        I(int2, vss) <+ tau_2*ddt(V(int2, vss)) + gm_scale*(V(int2, vss) - k_2*V(int1, vss));

        // follower
        V(out, vss) <+ b*vout_base + k_fol*V(int2, vss);
    end
endmodule
