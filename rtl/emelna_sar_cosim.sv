// emelna bias search for d_cosim

// Keep exactly one input vector and one output vector, because vlnggen
// reorders separate ports. Bit order is MSB first on the d_cosim pins.
module emelna_sar_cosim (
    input  logic [4:0] inputs,
    output logic [9:0] outputs
);

    emelna_sar search (
        .CLK        (inputs[4]),
        .EN         (inputs[3]),
        .PD         (inputs[2]),
        .TRACK      (inputs[1]),
        .CMP        (inputs[0]),
        .CODE       (outputs[9:5]),
        .DONE       (outputs[4]),
        .HALF       (outputs[3]),
        .STROBE     (outputs[2]),
        .PROBE_LOW  (outputs[1]),
        .PROBE_HIGH (outputs[0])
    );

endmodule
