// lampwake wake-up sequencer
`timescale 1ns/1ps

module lampwake_seq (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        request,
    input  logic [9:0]  ready_cycles,
    input  logic [5:0]  trim_code,
    input  logic        hold_enable,
    input  logic [15:0] refresh_cycles,
    input  logic [9:0]  settle_cycles,
    input  logic [9:0]  sample_cycles,
    output logic        pd,
    output logic        ready,
    output logic [5:0]  trim,
    output logic        hold,
    output logic        sample
);

    typedef enum logic [2:0] {
        ASLEEP   = 3'd0,
        ARMING   = 3'd1,
        WAKING   = 3'd2,
        AWAKE    = 3'd3,
        LEAVING  = 3'd4,
        ENTERING = 3'd5,
        HOLDING  = 3'd6,
        SETTLING = 3'd7
    } state_t;

    localparam logic [5:0] MID_CODE = 6'd32;

    logic        reset_meta_n;
    logic        reset_sync_n;
    state_t      state;
    logic [15:0] count;

    // Widen a 10-bit count for the shared counter
    // A count of 0 loads 1024 and waits 1024 cycles, the longest, so an unprogrammed
    // count never ends a wait early. A refresh count of 0 wraps in the counter itself
    // and waits 65536 cycles.
    function automatic logic [15:0] short_count(input logic [9:0] cycles);
        return cycles == 10'd0 ? 16'd1024 : {6'd0, cycles};
    endfunction

    // Synchronise reset release
    // Reset asserts at once through both stages and releases two edges later, so every
    // register leaves reset on the same edge.
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            reset_meta_n <= 1'b0;
            reset_sync_n <= 1'b0;
        end else begin
            reset_meta_n <= 1'b1;
            reset_sync_n <= reset_meta_n;
        end
    end

    // Sequence
    always_ff @(posedge clock or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            state  <= ASLEEP;
            pd     <= 1'b1;
            ready  <= 1'b0;
            trim   <= MID_CODE;
            hold   <= 1'b0;
            sample <= 1'b0;
            count  <= 16'd0;
        end else begin
            case (state)

                // Follow the code while asleep, and take it once more on the request edge
                ASLEEP: begin
                    trim <= trim_code;
                    if (request) begin
                        state <= ARMING;
                    end
                end

                // Release PD one edge after the last trim load
                ARMING: begin
                    if (request) begin
                        state <= WAKING;
                        pd    <= 1'b0;
                        count <= short_count(ready_cycles);
                    end else begin
                        state <= ASLEEP;
                    end
                end

                // Count down to READY, then track with SAMPLE high
                WAKING: begin
                    if (!request) begin
                        state <= ASLEEP;
                        pd    <= 1'b1;
                    end else if (count == 16'd1) begin
                        state  <= AWAKE;
                        ready  <= 1'b1;
                        sample <= 1'b1;
                        count  <= short_count(sample_cycles);
                    end else begin
                        count <= count - 16'd1;
                    end
                end

                // Track, and drop SAMPLE after the sample count with the hold enabled
                // The count restarts on every edge that sees hold_enable low, so the first
                // hold comes a whole sample count after the hold is enabled.
                AWAKE: begin
                    if (!request) begin
                        state <= LEAVING;
                        ready <= 1'b0;
                    end else if (!hold_enable) begin
                        count <= short_count(sample_cycles);
                    end else if (count == 16'd1) begin
                        state  <= ENTERING;
                        sample <= 1'b0;
                    end else begin
                        count <= count - 16'd1;
                    end
                end

                // Raise HOLD one edge after SAMPLE fell
                // A hold disabled here never starts, and the core has not slept, so SAMPLE
                // returns at once.
                ENTERING: begin
                    if (!request) begin
                        state <= LEAVING;
                        ready <= 1'b0;
                    end else if (!hold_enable) begin
                        state  <= AWAKE;
                        sample <= 1'b1;
                        count  <= short_count(sample_cycles);
                    end else begin
                        state <= HOLDING;
                        hold  <= 1'b1;
                        count <= refresh_cycles;
                    end
                end

                // Hold for the refresh count, or until the hold is disabled
                HOLDING: begin
                    if (!request) begin
                        state <= LEAVING;
                        ready <= 1'b0;
                    end else if (!hold_enable || count == 16'd1) begin
                        state <= SETTLING;
                        hold  <= 1'b0;
                        count <= short_count(settle_cycles);
                    end else begin
                        count <= count - 16'd1;
                    end
                end

                // Let the core settle before SAMPLE connects the capacitor
                SETTLING: begin
                    if (!request) begin
                        state <= LEAVING;
                        ready <= 1'b0;
                    end else if (count == 16'd1) begin
                        state  <= AWAKE;
                        sample <= 1'b1;
                        count  <= short_count(sample_cycles);
                    end else begin
                        count <= count - 16'd1;
                    end
                end

                // Assert PD one edge after READY fell
                // PD always completes here, and a request that is still present in ASLEEP
                // then starts a full wake-up with a full count. HOLD stays high until PD
                // rises, so that the core does not wake for one cycle on the way down.
                LEAVING: begin
                    state  <= ASLEEP;
                    pd     <= 1'b1;
                    hold   <= 1'b0;
                    sample <= 1'b0;
                end

                default: begin
                    state  <= ASLEEP;
                    pd     <= 1'b1;
                    ready  <= 1'b0;
                    hold   <= 1'b0;
                    sample <= 1'b0;
                end

            endcase
        end
    end

endmodule
