// emelna bias search for d_cosim

// Keep exactly one input vector and one output vector, because vlnggen
// reorders separate ports. Bit order is MSB first on the d_cosim pins.
module emelna_sar_cosim (
    input  logic [3:0] inputs,
    output logic [6:0] outputs
);

    emelna_sar search (
        .CLK  (inputs[3]),
        .EN   (inputs[2]),
        .PD   (inputs[1]),
        .CMP  (inputs[0]),
        .CODE (outputs[6:2]),
        .DONE (outputs[1]),
        .HALF (outputs[0])
    );

endmodule
