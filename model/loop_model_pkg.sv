// Block models of the loop, one a file

package loop_model_pkg;

    `include "model_params.svh"
    `include "vco.svh"
    `include "pump.svh"
    `include "filter.svh"
    `include "pfd.svh"
    `include "divider.svh"
    `include "gate.svh"
    `include "bias.svh"

endpackage
