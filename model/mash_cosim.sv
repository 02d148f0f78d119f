`timescale 1ns / 1ps

// MASH for ngspice d_cosim, one input and one output vector

module mash_cosim (
    input  logic [22:0] inputs,
    output logic [3:0]  outputs
);

    // d_cosim connects the first node of a vector to its MSB
    mash core (
        .clk      (inputs[22]),
        .rst_n    (inputs[21]),
        .int_word (inputs[20:16]),
        .frac_word(inputs[15:0]),
        .p        (outputs)
    );

endmodule
