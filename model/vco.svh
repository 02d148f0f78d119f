// Oscillator: f = f_band(vctrl), linear between the measured points. Outside
// them it holds the end value, so the model never tunes past what was measured.

class vco_model;

    localparam int BANDS = 16;

    pwl_table tables[BANDS];
    real vctrl_points[$];
    real scale;

    function new(model_params params);
        int points = params.get_count("vco_points", 5);
        for (int k = 0; k < points; k++)
            vctrl_points.push_back(params.get($sformatf("vco_v_p%0d", k)));
        for (int band = 0; band < BANDS; band++)
            tables[band] = new(params, $sformatf("vco band %0d", band), vctrl_points,
                               $sformatf("vco_f_b%02d_p", band), "");
        scale = 1.0;
    endfunction

    function real frequency(int band, real vctrl);
        return scale * tables[band].value_clamped(vctrl);
    endfunction

    function real gain(int band, real vctrl);
        return scale * tables[band].slope_clamped(vctrl);
    endfunction

    // Phase in cycles over dt, with the gain of the segment at the start
    // and the control voltage's own integral from the filter
    function real phase(int band, real vctrl_start, real vctrl_integral, real dt);
        return frequency(band, vctrl_start) * dt
             + gain(band, vctrl_start) * (vctrl_integral - vctrl_start * dt);
    endfunction

endclass
