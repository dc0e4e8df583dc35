// ============================================================================
// sicboost.va           behavioural model of the sicboost LNA
// ============================================================================
`include "disciplines.vams"
`include "constants.vams"

module sicboost_lna(in_p, in_n, out_p, out_n);
    inout in_p, in_n, out_p, out_n;
    electrical in_p, in_n, out_p, out_n;

    // internal states: inductor currents scaled by r_state, band node, noise
    electrical l_in_state, l_out_state, band, band_l_state, noise_e, l_cor_state;

    // ------------------------------------------------------------------------
    // Input port: G + C in parallel with L, differential
    // ------------------------------------------------------------------------
    parameter real g_in    = 10m   from [0:inf);    // S
    parameter real c_in    = 10f   from [0:inf);    // F
    parameter real l_in    = 1n    from (0:inf);    // H

    // ------------------------------------------------------------------------
    // Output port: G + C in parallel with L, differential
    // ------------------------------------------------------------------------
    parameter real g_out   = 10m   from [0:inf);    // S
    parameter real c_out   = 10f   from [0:inf);    // F
    parameter real l_out   = 1n    from (0:inf);    // H

    // ------------------------------------------------------------------------
    // Transfer: gm at the band centre, second-order band pass, limiter
    // ------------------------------------------------------------------------
    parameter real gm      = 50m   from (0:inf);    // S, output current per input volt
    parameter real f_band  = 73.5G from (0:inf);    // Hz, band-pass centre
    parameter real q_band  = 3     from (0:inf);    // band-pass quality factor
    parameter real v_sat   = 0.1   from (0:inf);    // V, saturation of the input limiter
    parameter real knee    = 1.75  from [0.5:10];   // sharpness of the limiter knee

    // ------------------------------------------------------------------------
    // Input-referred noise, white; e_noise also drives
    // (g_cor + jw c_cor + 1/(jw l_cor))*e across the port
    // ------------------------------------------------------------------------
    parameter real e_noise = 1n    from [0:inf);    // V/sqrt(Hz), series voltage
    parameter real i_noise = 1p    from [0:inf);    // A/sqrt(Hz), uncorrelated shunt current
    parameter real g_cor   = 0     from (-inf:inf); // S, correlation conductance
    parameter real c_cor   = 0     from (-inf:inf); // F, correlation capacitance
    // The fit leaves l_cor at 1 H where the data need no inductive term,
    // because 1/(w l_cor) is then a few pS beside a Bcor of mS.
    parameter real l_cor   = 1     from (0:inf);    // H, correlation inductance

    // ------------------------------------------------------------------------
    // Common mode: each port's centre tap is grounded in the amplifier
    // ------------------------------------------------------------------------
    parameter real g_common = 20m from (0:inf);     // S, common-mode conductance a port

    localparam real r_state = 1k;                   // ohm, scale of the state nodes
    localparam real r_band  = 1.0;                  // ohm, band node impedance at f_band
    localparam real r_cor   = 1m;                   // ohm, in series with l_cor

    real v_in, v_out, u, c_band, l_band;

    analog begin
        // the series noise voltage sits ahead of the whole input port
        v_in  = V(in_p, in_n) - V(noise_e);
        v_out = V(out_p, out_n);

        // input and output port admittances; each inductor current is a
        // state node, i = V(state)/r_state, with L di/dt = v
        I(in_p, in_n) <+ g_in*v_in + c_in*ddt(v_in) + V(l_in_state)/r_state;
        I(l_in_state) <+ (l_in/r_state)*ddt(V(l_in_state)) - v_in;

        I(out_p, out_n) <+ g_out*v_out + c_out*ddt(v_out) + V(l_out_state)/r_state;
        I(l_out_state) <+ (l_out/r_state)*ddt(V(l_out_state)) - v_out;

        // common-mode paths, which carry no differential current
        I(in_p)  <+ 0.5*g_common*(V(in_p) + V(in_n));
        I(in_n)  <+ 0.5*g_common*(V(in_p) + V(in_n));
        I(out_p) <+ 0.5*g_common*(V(out_p) + V(out_n));
        I(out_n) <+ 0.5*g_common*(V(out_p) + V(out_n));

        // one noise voltage across 1 ohm at noise_e, in series with the port
        // and, through g_cor, c_cor and l_cor, the correlated part of the
        // shunt current; noise_e rests at zero outside .noise, so none of
        // these terms loads the port in AC or transient
        I(noise_e) <+ V(noise_e);
        I(noise_e) <+ white_noise(e_noise*e_noise, "e_noise");
        I(in_p, in_n) <+ g_cor*V(noise_e) + c_cor*ddt(V(noise_e)) + V(l_cor_state)/r_state;
        I(in_p, in_n) <+ white_noise(i_noise*i_noise, "i_noise");

        // l_cor carries r_cor in series, because V(noise_e) is zero at DC
        // and would otherwise leave its state node undefined (a singular
        // matrix). r_cor is 1e-5 of w l_cor at 200 pH.
        I(l_cor_state) <+ (l_cor/r_state)*ddt(V(l_cor_state)) + (r_cor/r_state)*V(l_cor_state) - V(noise_e);

        // smooth compression of the drive voltage (Rapp law)
        u = v_in/pow(1 + pow(v_in*v_in/(v_sat*v_sat), knee), 1/(2*knee));

        // band pass: parallel RLC driven by u/r_band, unity gain at f_band
        c_band = q_band/(`M_TWO_PI*f_band*r_band);
        l_band = r_band/(`M_TWO_PI*f_band*q_band);
        I(band) <+ (V(band) - u)/r_band + c_band*ddt(V(band)) + V(band_l_state)/r_state;
        I(band_l_state) <+ (l_band/r_state)*ddt(V(band_l_state)) - V(band);

        // output current
        I(out_p, out_n) <+ gm*V(band);
    end
endmodule
