// emelna bias search

module emelna_sar (
    input  logic       CLK,
    input  logic       EN,
    input  logic       PD,
    input  logic       CMP,
    output logic [4:0] CODE,
    output logic       DONE,
    output logic       HALF
);

    localparam logic [4:0] RESET_CODE = 5'b10000;

    logic       enable_meta;
    logic       enable_sync;
    logic       enable_last;
    logic [4:0] trial;

    logic       enable_rise;
    logic       enable_fall;
    logic       searching;
    logic [4:0] decided;
    logic [4:0] code_next;
    logic [4:0] trial_next;
    logic       done_next;
    logic       half_next;

    // Detect edges of the synchronised EN
    assign enable_rise = enable_sync & ~enable_last;
    assign enable_fall = ~enable_sync & enable_last;
    assign searching   = |trial;

    // Next state is written with ?: rather than if, so that a register that
    // misses its reset turns the outputs to X in the Icarus reset test.
    assign decided = CMP ? CODE & ~trial : CODE;

    // Load, abort, decide or hold the code
    assign code_next = enable_rise ? RESET_CODE
                     : enable_fall ? (searching ? RESET_CODE : CODE)
                     : searching   ? decided | (trial >> 1)
                     : CODE;

    // Move the trial bit towards the LSB
    assign trial_next = enable_rise ? RESET_CODE
                      : enable_fall ? 5'b00000
                      : trial >> 1;

    // Set DONE and HALF after the LSB, clear DONE when EN falls
    assign done_next = enable_rise | enable_fall ? 1'b0 : DONE | trial[0];
    assign half_next = enable_rise ? 1'b0
                     : enable_fall ? HALF & ~searching
                     : HALF | trial[0];

    // Synchronise EN and keep its last value
    always_ff @(posedge CLK or posedge PD) begin
        if (PD) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
            enable_last <= 1'b0;
        end else begin
            enable_meta <= EN;
            enable_sync <= enable_meta;
            enable_last <= enable_sync;
        end
    end

    // Search state and outputs
    always_ff @(posedge CLK or posedge PD) begin
        if (PD) begin
            CODE  <= RESET_CODE;
            trial <= 5'b00000;
            DONE  <= 1'b0;
            HALF  <= 1'b0;
        end else begin
            CODE  <= code_next;
            trial <= trial_next;
            DONE  <= done_next;
            HALF  <= half_next;
        end
    end

endmodule
