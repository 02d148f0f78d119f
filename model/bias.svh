// Bias preset: the pump output is shorted to vmid while preset is high, and
// the model holds the whole filter there

class bias_model;

    real vmid;

    function new(model_params params);
        vmid = params.get("vmid_v");
    endfunction

    function void preset(filter_model filter);
        filter.hold(vmid);
    endfunction

endclass
