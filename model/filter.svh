// Third-order filter: C1 behind R1 and C2 at the pump output, R3 into C3 and
// the oscillator's load on vctrl.
//   C1 dv1/dt = (v2 - v1) / R1
//   C2 dv2/dt = i - (v2 - v1) / R1 - (v2 - v3) / R3
//   C3 dv3/dt = (v2 - v3) / R3
// The state advances exactly by its three modes (0 and two real poles) for a
// constant pump current.

class filter_model;

    real r1, c1, c2, r3, c3;
    real state[3];
    real poles[3];
    real modes[3][3];     // columns are the mode shapes
    real inverse[3][3];
    real input_weight[3]; // mode content of a unit current

    // The event loop asks for the same state and interval many times over, so the
    // state's mode content and each interval's growth terms are kept until they change
    real start_modes[3];
    real growth_dt;
    real growth[3], growth_integral[3];
    real rest_growth[3], rest_growth_integral[3];

    function new(model_params params);
        real a[3][3];
        real trace, minors, root;

        r1 = params.get("filter_r1_ohm");
        c1 = params.get("filter_c1_f");
        c2 = params.get("filter_c2_f");
        r3 = params.get("filter_r3_ohm");
        c3 = params.get("filter_c3_f") + params.get("vctrl_load_f");
        if (r1 <= 0.0 || c1 <= 0.0 || c2 <= 0.0 || r3 <= 0.0 || c3 <= 0.0)
            $fatal(1, "model: every filter value must be positive");

        a = '{'{-1.0 / (r1 * c1), 1.0 / (r1 * c1), 0.0},
              '{1.0 / (r1 * c2), -1.0 / (r1 * c2) - 1.0 / (r3 * c2), 1.0 / (r3 * c2)},
              '{0.0, 1.0 / (r3 * c3), -1.0 / (r3 * c3)}};

        // Charge is kept, so one pole is at zero and the other two solve
        // s^2 - trace s + minors = 0
        trace = a[0][0] + a[1][1] + a[2][2];
        minors = a[0][0] * a[1][1] - a[0][1] * a[1][0]
               + a[1][1] * a[2][2] - a[1][2] * a[2][1]
               + a[0][0] * a[2][2];
        root = $sqrt(trace * trace / 4.0 - minors);
        poles = '{0.0, trace / 2.0 - root, trace / 2.0 + root};

        // Null vector of A - s I from its first and last rows
        modes[0][0] = 1.0; modes[1][0] = 1.0; modes[2][0] = 1.0;
        for (int k = 1; k < 3; k++) begin
            modes[0][k] = a[0][1] * (a[2][2] - poles[k]);
            modes[1][k] = -(a[0][0] - poles[k]) * (a[2][2] - poles[k]);
            modes[2][k] = (a[0][0] - poles[k]) * a[2][1];
        end
        invert();
        for (int k = 0; k < 3; k++)
            input_weight[k] = inverse[k][1] / c2;

        for (int k = 0; k < 3; k++) begin
            rest_growth[k] = grow(poles[k], 0.0);
            rest_growth_integral[k] = grow_integral(poles[k], 0.0);
        end
        growth_dt = 0.0;
        growth = rest_growth;
        growth_integral = rest_growth_integral;

        hold(0.0);
    endfunction

    function void invert();
        real det = 0.0;
        for (int i = 0; i < 3; i++)
            for (int j = 0; j < 3; j++)
                inverse[j][i] = modes[(i + 1) % 3][(j + 1) % 3] * modes[(i + 2) % 3][(j + 2) % 3]
                              - modes[(i + 1) % 3][(j + 2) % 3] * modes[(i + 2) % 3][(j + 1) % 3];
        for (int j = 0; j < 3; j++)
            det += modes[0][j] * inverse[j][0];
        for (int i = 0; i < 3; i++)
            for (int j = 0; j < 3; j++)
                inverse[i][j] /= det;
    endfunction

    function void hold(real volts);
        state = '{volts, volts, volts};
        find_starts();
    endfunction

    function void find_starts();
        for (int k = 0; k < 3; k++) begin
            start_modes[k] = 0.0;
            for (int j = 0; j < 3; j++)
                start_modes[k] += inverse[k][j] * state[j];
        end
    endfunction

    function real vctrl();
        return state[2];
    endfunction

    function real pump_node();
        return state[1];
    endfunction

    // A charge into the pump node
    function void inject(real charge);
        state[1] += charge / c2;
        find_starts();
    endfunction

    // (e^(s dt) - 1) / s and its integral less dt, over s, with series for small s dt
    static function real grow(real pole, real dt);
        real x = pole * dt;
        if (x > -1e-4 && x < 1e-4)
            return dt * (1.0 + x / 2.0 + x * x / 6.0 + x * x * x / 24.0);
        return ($exp(x) - 1.0) / pole;
    endfunction

    static function real grow_integral(real pole, real dt);
        real x = pole * dt;
        if (x > -1e-4 && x < 1e-4)
            return dt * dt * (0.5 + x / 6.0 + x * x / 24.0 + x * x * x / 120.0);
        return (($exp(x) - 1.0) / pole - dt) / pole;
    endfunction

    // Same arithmetic as grow and grow_integral, with one exponential for both
    function void find_growth(real dt);
        real x, rise;
        if (dt == growth_dt)
            return;
        growth_dt = dt;
        if (dt == 0.0) begin
            growth = rest_growth;
            growth_integral = rest_growth_integral;
            return;
        end
        for (int k = 0; k < 3; k++) begin
            x = poles[k] * dt;
            if (x > -1e-4 && x < 1e-4) begin
                growth[k] = grow(poles[k], dt);
                growth_integral[k] = grow_integral(poles[k], dt);
            end else begin
                rise = ($exp(x) - 1.0) / poles[k];
                growth[k] = rise;
                growth_integral[k] = (rise - dt) / poles[k];
            end
        end
    endfunction

    // Both take the growth terms of find_growth(dt)
    function real mode_value(int k, real current);
        return (1.0 + poles[k] * growth[k]) * start_modes[k] + input_weight[k] * current * growth[k];
    endfunction

    function real mode_integral(int k, real current);
        return growth[k] * start_modes[k] + input_weight[k] * current * growth_integral[k];
    endfunction

    function void advance(real dt, real current);
        real next[3] = '{0.0, 0.0, 0.0};
        real value;
        find_growth(dt);
        for (int k = 0; k < 3; k++) begin
            value = mode_value(k, current);
            for (int i = 0; i < 3; i++)
                next[i] += modes[i][k] * value;
        end
        state = next;
        find_starts();
    endfunction

    function real vctrl_after(real dt, real current);
        real value = 0.0;
        find_growth(dt);
        for (int k = 0; k < 3; k++)
            value += modes[2][k] * mode_value(k, current);
        return value;
    endfunction

    // Integral of vctrl over the next dt
    function real vctrl_integral(real dt, real current);
        real value = 0.0;
        find_growth(dt);
        for (int k = 0; k < 3; k++)
            value += modes[2][k] * mode_integral(k, current);
        return value;
    endfunction

endclass
