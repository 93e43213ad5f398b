// ---------------------------------------------------------------------------
// oloid_rms.va   behavioural model of the RMS-to-DC converter
// ---------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

module oloid_rms(VDD, VSS, IIN, VREF, IOUT);
    inout VDD, VSS, IIN, VREF, IOUT;
    electrical VDD, VSS, IIN, VREF, IOUT;
    electrical diode_pos, diode_neg, cap;

    // trim code
    parameter integer code        = 32       from [0:63];

    // input node and VREF buffer
    parameter real    vref_level  = 0.9      from (0:inf);
    parameter real    g_vref      = 1e-6     from (0:inf);
    parameter real    c_in        = 0.15e-12 from [0:inf);

    // current conveyor and its matched diodes
    parameter real    r_conv      = 5e6      from (0:inf);
    parameter real    t_copy_pos  = 30e-6    from (0:inf);
    parameter real    t_copy_neg  = 30e-6    from (0:inf);
    parameter real    i_floor     = 30e-12   from (0:inf);
    parameter real    gain_neg    = 1.0      from (0:inf);

    // squarer/divider, relative error over |Iin| / I_filter
    parameter real    gain_fb     = 1.0      from (0:inf);
    parameter real    fb_decade   = 0.0      from (-1:1);
    parameter real    err_r0p5    = 0.0      from (-1:1);
    parameter real    err_r2      = 0.0      from (-1:1);
    parameter real    err_r4      = 0.0      from (-1:1);
    parameter real    err_r10     = 0.0      from (-1:1);

    // log-domain low-pass
    parameter real    tau         = 11.2e-3  from (0:inf);
    parameter real    i_zero      = 0.3e-9   from (0:inf);
    parameter real    n_slope     = 1.3      from (0:inf);

    // output and trim mirrors
    parameter real    gain_out    = 1.0      from (0:inf);
    parameter real    gain_fixed  = 0.70     from (0:inf);
    parameter real    gain_step   = 0.60/63  from (0:inf);
    parameter real    i_leak      = 0.0;

    real v_in, i_conv, spread, i_pos, i_neg, c_pos, c_neg, i_abs;
    real i_filter, i_fb, ratio, log_ratio, err, i_sq, v_cap;

    analog begin
        // input node
        v_in = V(IIN, VREF);
        I(VREF, VSS) <+ g_vref * (V(VREF, VSS) - vref_level);
        I(IIN, VREF) <+ ddt(c_in * v_in);

        // conveyor: the loop holds IIN within r_conv i_conv of VREF
        i_conv = v_in / r_conv;
        I(IIN, VREF) <+ i_conv;

        // Each polarity's matched diode is a node voltage, 1 nA at 0 V.
        // Its capacitance gives the time constant t_copy at 1 nA and the
        // slow tail after each reversal, and both diodes carry half the
        // floor at zero input.
        spread = sqrt(i_conv * i_conv + i_floor * i_floor);
        c_pos  = t_copy_pos * 1e-9 / $vt;
        c_neg  = t_copy_neg * 1e-9 / $vt;
        i_pos  = 1e-9 * limexp(V(diode_pos) / $vt);
        i_neg  = 1e-9 * limexp(V(diode_neg) / $vt);
        I(diode_pos) <+ ddt(c_pos * V(diode_pos)) + i_pos - 0.5 * (spread + i_conv);
        I(diode_neg) <+ ddt(c_neg * V(diode_neg)) + i_neg - 0.5 * (spread - i_conv);

        // matched copies, the negative half with its own gain
        i_abs = i_pos + gain_neg * i_neg;

        // filter output, exponential of the capacitor state
        v_cap    = n_slope * $vt;
        i_filter = i_zero * limexp(V(cap) / v_cap);

        // squarer/divider
        i_fb      = gain_fb * (1 + fb_decade * log(i_filter / 1e-9)) * i_filter;
        ratio     = i_abs / i_filter;
        log_ratio = ln(max(ratio, 1e-6));
        if (log_ratio < ln(0.5))
            err = err_r0p5;
        else if (log_ratio < 0)
            err = err_r0p5 * log_ratio / ln(0.5);
        else if (log_ratio < ln(2))
            err = err_r2 * log_ratio / ln(2);
        else if (log_ratio < ln(4))
            err = err_r2 + (err_r4 - err_r2) * (log_ratio - ln(2)) / ln(2);
        else if (log_ratio < ln(10))
            err = err_r4 + (err_r10 - err_r4) * (log_ratio - ln(4)) / ln(2.5);
        else
            err = err_r10;
        i_sq = (1 + err) * i_abs * i_abs / i_fb;

        // log-domain low-pass, tau d(i_filter)/dt = i_sq - i_filter
        I(cap) <+ ddt(tau * i_filter) + i_filter - i_sq;

        // output and trim mirrors
        I(VDD, IOUT) <+ gain_out * (gain_fixed + code * gain_step) * i_filter + i_leak;
    end
endmodule
