// pwl_table's points and arithmetic on fixed arrays. The event loop looks up a
// table at every wake, and the queue lookups there took a fifth of a spur run.

class pwl_array;

    localparam int MOST_POINTS = 32;

    int count;
    real x[MOST_POINTS];
    real y[MOST_POINTS];
    real slopes[MOST_POINTS];

    function new(pwl_table source);
        count = source.x.size();
        if (count < 2 || count > MOST_POINTS)
            $fatal(1, "model: a table needs 2 to %0d points, not %0d", MOST_POINTS, count);
        for (int k = 0; k < count; k++) begin
            x[k] = source.x[k];
            y[k] = source.y[k];
        end
        for (int k = 0; k < count - 1; k++)
            slopes[k] = (y[k + 1] - y[k]) / (x[k + 1] - x[k]);
    endfunction

    function int segment(real at);
        int k = 0;
        while (k < count - 2 && at > x[k + 1])
            k++;
        return k;
    endfunction

    function real value_clamped(real at);
        int k;
        if (at <= x[0])
            return y[0];
        if (at >= x[count - 1])
            return y[count - 1];
        k = segment(at);
        return y[k] + slopes[k] * (at - x[k]);
    endfunction

    function real slope_clamped(real at);
        if (at <= x[0] || at >= x[count - 1])
            return 0.0;
        return slopes[segment(at)];
    endfunction

endclass

// Oscillator: f = f_band(vctrl), linear between the measured points. Outside
// them it holds the end value, so the model never tunes past what was measured.

class vco_model;

    localparam int BANDS = 16;

    pwl_array tables[BANDS];
    real vctrl_points[$];
    real scale;

    // The loop asks for one band at one vctrl several times between events
    int last_band;
    real last_vctrl, last_scale, last_level, last_slope;

    function new(model_params params);
        pwl_table measured;
        int points = params.get_count("vco_points", 5);
        for (int k = 0; k < points; k++)
            vctrl_points.push_back(params.get($sformatf("vco_v_p%0d", k)));
        for (int band = 0; band < BANDS; band++) begin
            measured = new(params, $sformatf("vco band %0d", band), vctrl_points,
                           $sformatf("vco_f_b%02d_p", band), "");
            tables[band] = new(measured);
        end
        scale = 1.0;
        last_band = -1;
    endfunction

    function void look_up(int band, real vctrl);
        if (band == last_band && vctrl == last_vctrl && scale == last_scale)
            return;
        last_band = band;
        last_vctrl = vctrl;
        last_scale = scale;
        last_level = scale * tables[band].value_clamped(vctrl);
        last_slope = scale * tables[band].slope_clamped(vctrl);
    endfunction

    function real frequency(int band, real vctrl);
        look_up(band, vctrl);
        return last_level;
    endfunction

    function real gain(int band, real vctrl);
        look_up(band, vctrl);
        return last_slope;
    endfunction

    // Phase in cycles over dt, with the gain of the segment at the start
    // and the control voltage's own integral from the filter
    function real phase(int band, real vctrl_start, real vctrl_integral, real dt);
        return frequency(band, vctrl_start) * dt
             + gain(band, vctrl_start) * (vctrl_integral - vctrl_start * dt);
    endfunction

endclass
