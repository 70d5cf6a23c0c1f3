// lampwake wake-up sequencer
`timescale 1ns/1ps

module lampwake_seq (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       request,
    input  logic [9:0] ready_cycles,
    input  logic [5:0] trim_code,
    output logic       pd,
    output logic       ready,
    output logic [5:0] trim
);

    typedef enum logic [2:0] {
        ASLEEP  = 3'd0,
        ARMING  = 3'd1,
        WAKING  = 3'd2,
        AWAKE   = 3'd3,
        LEAVING = 3'd4
    } state_t;

    localparam logic [5:0] MID_CODE = 6'd32;

    logic       reset_meta_n;
    logic       reset_sync_n;
    state_t     state;
    logic [9:0] count;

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
            state <= ASLEEP;
            pd    <= 1'b1;
            ready <= 1'b0;
            trim  <= MID_CODE;
            count <= 10'd0;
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
                        count <= ready_cycles;
                    end else begin
                        state <= ASLEEP;
                    end
                end

                // Count down to READY
                // A count of 0 wraps to 1023 and waits 1024 cycles, the longest, so an
                // unprogrammed count never raises READY early.
                WAKING: begin
                    if (!request) begin
                        state <= ASLEEP;
                        pd    <= 1'b1;
                    end else if (count == 10'd1) begin
                        state <= AWAKE;
                        ready <= 1'b1;
                    end else begin
                        count <= count - 10'd1;
                    end
                end

                // Drop READY first
                AWAKE: begin
                    if (!request) begin
                        state <= LEAVING;
                        ready <= 1'b0;
                    end
                end

                // Assert PD one edge after READY fell
                // PD always completes here, and a request that is still present in ASLEEP
                // then starts a full wake-up with a full count.
                LEAVING: begin
                    state <= ASLEEP;
                    pd    <= 1'b1;
                end

                default: begin
                    state <= ASLEEP;
                    pd    <= 1'b1;
                    ready <= 1'b0;
                end

            endcase
        end
    end

endmodule
