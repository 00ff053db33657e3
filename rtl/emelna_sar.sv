// emelna bias search

module emelna_sar (
    input  logic       CLK,
    input  logic       EN,
    input  logic       PD,
    input  logic       TRACK,
    input  logic       CMP,
    output logic [4:0] CODE,
    output logic       DONE,
    output logic       HALF,
    output logic       STROBE,
    output logic       PROBE_LOW,
    output logic       PROBE_HIGH
);

    localparam logic [4:0] RESET_CODE = 5'b10000;

    logic       enable_meta;
    logic       enable_sync;
    logic       enable_last;
    logic       searching;
    logic [4:0] trial;
    logic       track_meta;
    logic       track_sync;
    logic [3:0] period;
    logic       lower;
    logic       settle;
    logic       strobe_enable;

    logic       enable_rise;
    logic       enable_fall;
    logic       tracking;
    logic       check_stop;
    logic       check_start;
    logic       check_end;
    logic       step_down;
    logic       step_up;
    logic [4:0] decided;
    logic [4:0] code_next;
    logic [4:0] trial_next;
    logic       searching_next;
    logic       done_next;
    logic       half_next;
    logic [3:0] period_next;
    logic       probe_low_next;
    logic       probe_high_next;
    logic       lower_next;
    logic       settle_next;
    logic       strobe_next;

    // Detect edges of the synchronised EN
    assign enable_rise = enable_sync & ~enable_last;
    assign enable_fall = ~enable_sync & enable_last;

    // Next state is written with ?: rather than if, so that a register that
    // misses its reset turns the outputs to X in the Icarus reset test.
    assign decided = CMP ? CODE & ~trial : CODE;

    // Track after a finished search, stop on any EN edge
    assign tracking    = track_sync & DONE & ~searching;
    assign check_stop  = ~tracking | enable_rise | enable_fall;
    assign check_start = ~check_stop & (settle | (&period & ~PROBE_LOW & ~PROBE_HIGH));
    assign check_end   = ~check_stop & PROBE_HIGH;

    // Step on two equal results, never past either end
    assign step_down = check_end & lower & CMP & (|CODE);
    assign step_up   = check_end & ~lower & ~CMP & ~(&CODE);

    // Load, abort, decide, step or hold the code
    assign code_next = enable_rise ? RESET_CODE
                     : enable_fall ? (searching ? RESET_CODE : CODE)
                     : searching   ? decided | (trial >> 1)
                     : step_down   ? CODE - 5'd1
                     : step_up     ? CODE + 5'd1
                     : CODE;

    // Move the trial bit towards the LSB
    assign trial_next = enable_rise ? RESET_CODE
                      : enable_fall ? 5'b00000
                      : trial >> 1;
    assign searching_next = enable_rise ? 1'b1
                          : enable_fall ? 1'b0
                          : searching & ~trial[0];

    // Set DONE and HALF after the LSB of a started search, clear DONE when EN falls
    assign done_next = enable_rise | enable_fall ? 1'b0 : DONE | (searching & trial[0]);
    assign half_next = enable_rise ? 1'b0
                     : enable_fall ? HALF & ~searching
                     : HALF | (searching & trial[0]);

    // Count periods and run the two probes of a check
    assign period_next     = check_stop ? 4'd0 : period + 4'd1;
    assign probe_low_next  = check_start;
    assign probe_high_next = ~check_stop & PROBE_LOW;
    assign lower_next      = PROBE_LOW ? CMP : lower;
    assign settle_next     = step_down | step_up;

    // Enable the strobe for every decision that the logic takes
    assign strobe_next = (searching_next & |trial_next) | probe_low_next | probe_high_next;

    // Gate the comparator clock
    // strobe_enable changes only just after a rising edge, while CLK is high,
    // so the OR cannot glitch. The flow checks this order at the gate.
    assign STROBE = CLK | ~strobe_enable;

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
            CODE          <= RESET_CODE;
            trial         <= 5'b00000;
            searching     <= 1'b0;
            DONE          <= 1'b0;
            HALF          <= 1'b0;
            strobe_enable <= 1'b0;
        end else begin
            CODE          <= code_next;
            trial         <= trial_next;
            searching     <= searching_next;
            DONE          <= done_next;
            HALF          <= half_next;
            strobe_enable <= strobe_next;
        end
    end

    // Synchronise TRACK and run the check
    // PD is the only asynchronous clear. A fall of TRACK ends the check through
    // the synchroniser, so that it never reaches CODE inside a setup window.
    always_ff @(posedge CLK or posedge PD) begin
        if (PD) begin
            track_meta <= 1'b0;
            track_sync <= 1'b0;
            period     <= 4'd0;
            PROBE_LOW  <= 1'b0;
            PROBE_HIGH <= 1'b0;
            lower      <= 1'b0;
            settle     <= 1'b0;
        end else begin
            track_meta <= TRACK;
            track_sync <= track_meta;
            period     <= period_next;
            PROBE_LOW  <= probe_low_next;
            PROBE_HIGH <= probe_high_next;
            lower      <= lower_next;
            settle     <= settle_next;
        end
    end

endmodule
