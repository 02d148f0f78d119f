// Split pump: the four half currents against the output voltage, and the
// measured net charge per cycle against phase error

class pump_model;

    pwl_table up1, up2, down1, down2;
    pwl_table error_pedestal, error_conventional;
    pwl_array up1_array, up2_array, down1_array, down2_array;
    pwl_array error_pedestal_array, error_conventional_array;
    real vmid;

    function new(model_params params, real t_d, real t_ped, real t_d_conv);
        real volts[$], errors[$];
        int points = params.get_count("pump_points", 2);
        int error_points = params.get_count("pump_err_points", 2);

        for (int m = 0; m < points; m++)
            volts.push_back(params.get($sformatf("pump_v_p%0d", m)));
        up1 = new(params, "pump", volts, "pump_up1_p", "");
        up2 = new(params, "pump", volts, "pump_up2_p", "");
        down1 = new(params, "pump", volts, "pump_dn1_p", "");
        down2 = new(params, "pump", volts, "pump_dn2_p", "");

        for (int e = 0; e < error_points; e++)
            errors.push_back(params.get($sformatf("pump_err_t_p%0d", e)));
        error_pedestal = new(params, "pump error", errors, "pump_err_q_p", "");
        error_conventional = new(params, "pump error", errors, "pump_err_conv_q_p", "");
        vmid = params.get("vmid_v");

        // Keep only what the half currents do not explain
        for (int e = 0; e < error_points; e++) begin
            error_pedestal.y[e] -= ideal_charge(errors[e], vmid, t_d, t_ped, 1'b1);
            error_conventional.y[e] -= ideal_charge(errors[e], vmid, t_d_conv, t_ped, 1'b0);
        end

        up1_array = new(up1);
        up2_array = new(up2);
        down1_array = new(down1);
        down2_array = new(down2);
        error_pedestal_array = new(error_pedestal);
        error_conventional_array = new(error_conventional);
    endfunction

    // Net current into the filter for the switch states
    function real current(real vout, bit up, bit up_ped, bit down, bit down_ped);
        return (up ? up1_array.value_clamped(vout) : 0.0) + (up_ped ? up2_array.value_clamped(vout) : 0.0)
             - (down ? down1_array.value_clamped(vout) : 0.0) - (down_ped ? down2_array.value_clamped(vout) : 0.0);
    endfunction

    // Charge of one cycle from the half currents, for an edge difference
    // lead (divider edge less reference edge) with both pulses inside one cycle.
    // U and D last their own lead plus the reset delay; in pedestal mode
    // U_ped and D_ped run from their own edge to T_ped after the earlier one,
    // or to the reset if that is later.
    function real ideal_charge(real lead, real vout, real t_d, real t_ped, bit pedestal);
        real ref_late = lead < 0.0 ? -lead : 0.0;
        real div_late = lead > 0.0 ? lead : 0.0;
        real up_time = div_late + t_d;
        real down_time = ref_late + t_d;
        real up_ped_time = up_time;
        real down_ped_time = down_time;
        if (pedestal) begin
            if (t_ped - ref_late > up_ped_time)
                up_ped_time = t_ped - ref_late;
            if (t_ped - div_late > down_ped_time)
                down_ped_time = t_ped - div_late;
        end
        return up1.value_clamped(vout) * up_time + up2.value_clamped(vout) * up_ped_time
             - down1.value_clamped(vout) * down_time - down2.value_clamped(vout) * down_ped_time;
    endfunction

    // Measured charge less the half currents' own, held at the table ends
    function real error_charge(real lead, bit pedestal);
        return pedestal ? error_pedestal_array.value_clamped(lead) : error_conventional_array.value_clamped(lead);
    endfunction

endclass
