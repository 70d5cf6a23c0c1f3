// Sequencer reset test
`timescale 1ns/1ps

module reset_tb;

    localparam real HALF_PERIOD = 500.0;

    logic        clock;
    logic        reset_n;
    logic        request;
    logic [9:0]  ready_cycles;
    logic [5:0]  trim_code;
    logic        hold_enable;
    logic [15:0] refresh_cycles;
    logic [9:0]  settle_cycles;
    logic [9:0]  sample_cycles;
    logic        pd;
    logic        ready;
    logic [5:0]  trim;
    logic        hold;
    logic        sample;

    logic [9:0]  unknown_bits = 10'b0;
    int          samples = 0;
    logic        clock_running = 1'b0;

    lampwake_seq sequencer (.*);

    // Mark each output bit that is ever unknown
    task automatic record(input string moment);
        logic [9:0] outputs;
        string      name;
        outputs = {pd, ready, hold, sample, trim};
        samples++;
        for (int bit_index = 0; bit_index < 10; bit_index++) begin
            if ((outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) && !unknown_bits[bit_index]) begin
                unknown_bits[bit_index] = 1'b1;
                if (bit_index == 9) begin
                    name = "pd";
                end else if (bit_index == 8) begin
                    name = "ready";
                end else if (bit_index == 7) begin
                    name = "hold";
                end else if (bit_index == 6) begin
                    name = "sample";
                end else begin
                    name = $sformatf("trim[%0d]", bit_index);
                end
                $display("unknown output bit %s at %0d ns, %s", name, $time, moment);
            end
        end
    endtask

    // Sample the outputs at each falling edge of a number of cycles
    task automatic record_cycles(input int count, input string moment);
        repeat (count) begin
            @(negedge clock) record(moment);
        end
    endtask

    // Clock once started
    always begin
        wait (clock_running);
        clock = 1'b0;
        #HALF_PERIOD clock = 1'b1;
        #HALF_PERIOD;
    end

    initial begin
        $display("reset_tb: every input unknown");
        #2000;

        // Assert reset with the clock and every other input unknown
        $display("reset_tb: reset asserted, clock stopped");
        reset_n = 1'b0;
        #100 record("reset asserted, clock unknown");

        // Clock the design in reset with the other inputs unknown
        $display("reset_tb: clock started in reset");
        clock_running = 1'b1;
        record_cycles(4, "in reset, inputs unknown");

        // Define the inputs and release reset between edges
        request        = 1'b0;
        ready_cycles   = 10'd3;
        trim_code      = 6'd21;
        hold_enable    = 1'b1;
        refresh_cycles = 16'd4;
        settle_cycles  = 10'd2;
        sample_cycles  = 10'd2;
        @(negedge clock);
        #200 reset_n = 1'b1;
        $display("reset_tb: reset released");
        record_cycles(6, "after reset, asleep");

        // Wake up once through a hold and a refresh, and go back to sleep
        $display("reset_tb: one wake-up with a hold and a refresh");
        request = 1'b1;
        record_cycles(20, "waking, holding and refreshing");
        request = 1'b0;
        record_cycles(4, "back asleep");

        // Assert reset again while holding
        $display("reset_tb: reset while holding");
        request = 1'b1;
        for (int cycle = 0; cycle < 40 && hold !== 1'b1; cycle++) begin
            @(negedge clock);
        end
        #100 reset_n = 1'b0;
        #100 record("reset asserted while holding");
        @(negedge clock) record("in reset again");

        $display("reset_tb summary: samples %0d unknown_outputs %0d", samples, $countones(unknown_bits));
        $finish;
    end

endmodule
