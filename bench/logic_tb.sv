// Sequencer bench around the model
`timescale 1ns/1ps

module logic_tb;

    localparam real HALF_PERIOD_NS = 500.0;
    localparam int  RECOMMENDED_CYCLES = 8;
    localparam real TARGET_V = 1.200;
    localparam real BAND_V = 0.002;
    localparam real NOMINAL_SLOPE_V = 0.002;

    // Checks
    localparam int READY_WITH_PD        = 0;
    localparam int READY_COUNT          = 1;
    localparam int READY_COUNT_ZERO     = 2;
    localparam int READY_SETTLED        = 3;
    localparam int READY_BEFORE_PD      = 4;
    localparam int TRIM_FROZEN_AWAKE    = 5;
    localparam int TRIM_BEFORE_RELEASE  = 6;
    localparam int TRIM_FOLLOWS_CODE    = 7;
    localparam int TRIM_APPLIED         = 8;
    localparam int TRIM_NEAREST_CODE    = 9;
    localparam int DROP_DURING_ARMING   = 10;
    localparam int DROP_DURING_WAKE     = 11;
    localparam int REQUEST_DURING_ENTRY = 12;
    localparam int OUTPUTS_ON_EDGES     = 13;
    localparam int CHECK_COUNT          = 14;

    string check_names [CHECK_COUNT] = '{
        "ready_with_pd", "ready_count", "ready_count_zero", "ready_settled", "ready_before_pd",
        "trim_frozen_awake", "trim_before_release", "trim_follows_code", "trim_applied",
        "trim_nearest_code", "drop_during_arming", "drop_during_wake", "request_during_entry",
        "outputs_on_edges"
    };
    int    check_runs [CHECK_COUNT];
    int    check_failures [CHECK_COUNT];
    string check_details [CHECK_COUNT];

    logic       clock = 1'b0;
    logic       reset_n = 1'b0;
    logic       request = 1'b0;
    logic [9:0] ready_cycles = 10'(RECOMMENDED_CYCLES);
    logic [5:0] trim_code = 6'd32;
    logic [5:0] intended_code = 6'd32;
    logic       pd;
    logic       ready;
    logic [5:0] trim;

    real avdd = 3.3;
    real dvdd = 1.2;
    real temperature = 27.0;
    real iload = 0.0;
    real vref;

    lampwake_seq sequencer (.*);

    lampwake_model macro (.*);

    always #HALF_PERIOD_NS clock = ~clock;

    // Record one evaluation of a check
    function automatic void check(input int index, input bit passed, input string detail);
        check_runs[index]++;
        if (!passed) begin
            if (check_failures[index] == 0) begin
                check_details[index] = $sformatf("%s at %0d ns", detail, $time);
            end
            check_failures[index]++;
        end
    endfunction

    // Edge monitor
    // Outputs are read 1 ns after each rising edge and compared with the previous edge, so
    // the checks see registered values and no race with the clock.
    localparam int CYCLE_LIMIT = 10000;
    bit         monitoring = 1'b0;
    int         edge_index = 0;
    int         release_edge = -1;
    int         expected_cycles = 0;
    logic       pd_before;
    logic       ready_before;
    logic [5:0] trim_before;
    real        last_edge_ns = 0.0;

    always @(posedge clock) begin
        last_edge_ns = $realtime;
        edge_index++;
        if (edge_index > CYCLE_LIMIT) begin
            $display("logic_tb: stopped after %0d cycles without a summary", CYCLE_LIMIT);
            $finish;
        end
        #1;
        if (monitoring) begin
            check(READY_WITH_PD, !(ready === 1'b1 && pd !== 1'b0), "READY high while PD is not low");

            // Load TRIM only after a whole cycle of power-down
            if (trim !== trim_before) begin
                check(TRIM_FROZEN_AWAKE, pd_before === 1'b1 && pd === 1'b1,
                      $sformatf("TRIM moved from %0d to %0d with PD %b before and %b after the edge",
                                trim_before, trim, pd_before, pd));
            end

            // Release PD on a TRIM latched one edge earlier
            if (pd_before === 1'b1 && pd === 1'b0) begin
                check(TRIM_BEFORE_RELEASE, trim === trim_before, "TRIM changed on the edge that released PD");
                check(TRIM_APPLIED, trim === intended_code,
                      $sformatf("TRIM %0d released, code %0d written for this wake-up", trim, intended_code));
                release_edge = edge_index;
                expected_cycles = ready_cycles == 10'd0 ? 1024 : int'(ready_cycles);
            end

            // Count cycles from PD release to READY
            if (ready_before === 1'b0 && ready === 1'b1) begin
                if (expected_cycles == 1024) begin
                    check(READY_COUNT_ZERO, edge_index - release_edge == 1024,
                          $sformatf("READY %0d cycles after PD release with a count of 0", edge_index - release_edge));
                end else begin
                    check(READY_COUNT, edge_index - release_edge == expected_cycles,
                          $sformatf("READY %0d cycles after PD release, programmed %0d",
                                    edge_index - release_edge, expected_cycles));
                end
            end

            // Assert PD only after READY has been low for a cycle
            if (pd_before === 1'b0 && pd === 1'b1) begin
                check(READY_BEFORE_PD, ready_before === 1'b0 && ready === 1'b0, "PD asserted while READY was high");
            end
        end
        pd_before = pd;
        ready_before = ready;
        trim_before = trim;
    end

    // Outputs change only on rising edges
    always @(pd or ready or trim) begin
        if (monitoring) begin
            check(OUTPUTS_ON_EDGES, $realtime == last_edge_ns, "an output changed between clock edges");
        end
    end

    // Settling window
    // VREF is followed from each rise of READY until the request drops, and judged against
    // its value at the end. Windows of a count below the recommended one are not judged.
    bit  window_open = 1'b0;
    int  window_cycles;
    real window_low;
    real window_high;

    always @(posedge ready) begin
        window_open = 1'b1;
        window_cycles = expected_cycles;
        window_low = vref;
        window_high = vref;
    end

    always @(vref or ready) begin
        if (ready === 1'b1 && window_open) begin
            if (vref < window_low) window_low = vref;
            if (vref > window_high) window_high = vref;
        end
    end

    task automatic close_window();
        real final_v;
        final_v = vref;
        if (window_open && window_cycles >= RECOMMENDED_CYCLES) begin
            check(READY_SETTLED,
                  final_v > 1.1 && final_v < 1.3
                  && window_high - final_v <= BAND_V && final_v - window_low <= BAND_V,
                  $sformatf("VREF from %.4f to %.4f V while READY was high, final %.4f V",
                            window_low, window_high, final_v));
        end
        window_open = 1'b0;
    endtask

    // Wait for an output level, counting edges
    task automatic wait_edges(input int limit, input logic want_ready, output int edges);
        edges = 0;
        while (ready !== want_ready && edges < limit) begin
            @(posedge clock);
            #1;
            edges++;
        end
    endtask

    // Wait for PD release, counting edges
    task automatic wait_release(output int edges);
        edges = 0;
        while (pd !== 1'b0 && edges < 4) begin
            @(posedge clock);
            #1;
            edges++;
        end
    endtask

    // Wake up, then wait for READY
    task automatic wake(input int cycles, output bit reached);
        int edges;
        int limit;
        @(negedge clock);
        ready_cycles = 10'(cycles);
        request = 1'b1;
        limit = (cycles == 0 ? 1024 : cycles) + 4;
        wait_edges(limit, 1'b1, edges);
        reached = ready === 1'b1;
        if (!reached) begin
            check(cycles == 0 ? READY_COUNT_ZERO : READY_COUNT, 1'b0,
                  $sformatf("no READY within %0d cycles of the request", limit));
        end
    endtask

    // Stay awake long enough to settle, then sleep
    task automatic sleep(input int awake_cycles);
        repeat (awake_cycles) @(posedge clock);
        @(negedge clock);
        if (ready === 1'b1) begin
            close_window();
        end
        request = 1'b0;
        repeat (3) @(posedge clock);
        #1;
    endtask

    // Read VREF the way production trim does
    // Drop the request, write the code, request again, wait for READY and read.
    task automatic read_code(input int code, output real reading);
        bit reached;
        if (request === 1'b1) begin
            sleep(2);
        end
        @(negedge clock);
        trim_code = 6'(code);
        intended_code = 6'(code);
        @(posedge clock);
        #1;
        check(TRIM_FOLLOWS_CODE, trim === 6'(code),
              $sformatf("TRIM %0d one edge after trim_code %0d was written asleep", trim, code));
        wake(RECOMMENDED_CYCLES, reached);
        @(posedge clock);
        #1;
        reading = reached ? vref : 0.0;
    endtask

    // Two-reading linear trim
    task automatic linear_trim(output int chosen, output bit valid);
        real low_reading;
        real high_reading;
        real slope;
        real reading;
        real neighbour_reading;
        int  neighbour;

        valid = 1'b0;
        read_code(16, low_reading);
        read_code(48, high_reading);
        slope = (high_reading - low_reading) / 32.0;
        if (!(slope == slope) || (slope < 0 ? -slope : slope) < 0.1 * NOMINAL_SLOPE_V
            || (slope < 0 ? -slope : slope) > 3.0 * NOMINAL_SLOPE_V) begin
            $display("logic_tb: trim slope %.6f V a code is outside its window", slope);
            chosen = -1;
            return;
        end

        // Solve, round and clamp
        chosen = int'(16.0 + (TARGET_V - low_reading) / slope);
        if (chosen < 0) chosen = 0;
        if (chosen > 63) chosen = 63;

        // Confirm, and step one code if the neighbour is closer
        read_code(chosen, reading);
        neighbour = ((reading < TARGET_V) == (slope > 0)) ? chosen + 1 : chosen - 1;
        if (neighbour >= 0 && neighbour <= 63) begin
            read_code(neighbour, neighbour_reading);
            if ((neighbour_reading - TARGET_V) ** 2 < (reading - TARGET_V) ** 2) begin
                chosen = neighbour;
                reading = neighbour_reading;
            end
        end
        valid = (reading - TARGET_V) ** 2 <= (1.5 * slope) ** 2;
        $display("logic_tb: linear trim chose code %0d, VREF %.4f V", chosen, reading);
    endtask

    // Scenarios
    initial begin
        bit  reached;
        int  edges;
        int  chosen;
        bit  valid;
        int  nearest;
        real reading;
        real best_error;
        bit  pd_seen_high;
        bit  ready_seen;

        // Reset
        repeat (3) @(negedge clock);
        reset_n = 1'b1;
        repeat (4) @(posedge clock);
        #1;
        pd_before = pd;
        ready_before = ready;
        trim_before = trim;
        monitoring = 1'b1;

        // Normal wake-up at the recommended count
        $display("logic_tb: wake-up and power-down at %0d cycles", RECOMMENDED_CYCLES);
        wake(RECOMMENDED_CYCLES, reached);
        sleep(40);

        // Other counts
        $display("logic_tb: counts of 1, 3 and 0");
        wake(1, reached);
        sleep(40);
        wake(3, reached);
        sleep(40);
        wake(0, reached);
        sleep(4);

        // Request for one edge while asleep
        $display("logic_tb: request dropped during arming");
        @(negedge clock);
        ready_cycles = 10'(RECOMMENDED_CYCLES);
        request = 1'b1;
        @(negedge clock);
        request = 1'b0;
        pd_seen_high = 1'b1;
        ready_seen = 1'b0;
        repeat (12) begin
            @(posedge clock);
            #1;
            pd_seen_high &= pd === 1'b1;
            ready_seen |= ready === 1'b1;
        end
        check(DROP_DURING_ARMING, pd_seen_high && !ready_seen, "PD released by a one-cycle request");
        @(negedge clock);
        trim_code = 6'd9;
        intended_code = 6'd9;
        @(posedge clock);
        #1;
        check(DROP_DURING_ARMING, trim === 6'd9, "TRIM no longer follows the code after a one-cycle request");

        // Request dropped during wake-up
        $display("logic_tb: request dropped during wake-up");
        @(negedge clock);
        request = 1'b1;
        wait_release(edges);
        repeat (2) @(posedge clock);
        @(negedge clock);
        request = 1'b0;
        @(posedge clock);
        #1;
        pd_seen_high = pd === 1'b1;
        ready_seen = ready === 1'b1;
        repeat (RECOMMENDED_CYCLES + 4) begin
            @(posedge clock);
            #1;
            pd_seen_high &= pd === 1'b1;
            ready_seen |= ready === 1'b1;
        end
        check(DROP_DURING_WAKE, pd_seen_high && !ready_seen,
              "PD not asserted on the edge after the drop, or READY raised");

        // Request dropped during wake-up and raised again at once
        $display("logic_tb: request dropped during wake-up and raised again");
        @(negedge clock);
        request = 1'b1;
        wait_release(edges);
        @(posedge clock);
        @(negedge clock);
        request = 1'b0;
        @(negedge clock);
        request = 1'b1;
        wait_edges(RECOMMENDED_CYCLES + 8, 1'b1, edges);
        check(DROP_DURING_WAKE, ready === 1'b1, "no READY after the request returned");
        sleep(40);

        // Request raised again during power-down entry
        $display("logic_tb: request during power-down entry");
        wake(RECOMMENDED_CYCLES, reached);
        repeat (20) @(posedge clock);
        @(negedge clock);
        close_window();
        request = 1'b0;
        @(posedge clock);
        #1;
        ready_seen = ready === 1'b1;
        @(negedge clock);
        request = 1'b1;
        edges = 0;
        pd_seen_high = 1'b0;
        while (!(pd_seen_high && pd === 1'b0) && edges < 8) begin
            @(posedge clock);
            #1;
            pd_seen_high |= pd === 1'b1;
            ready_seen |= ready === 1'b1 && pd_seen_high;
            edges++;
        end
        check(REQUEST_DURING_ENTRY, pd_seen_high && pd === 1'b0 && !ready_seen,
              "power-down entry did not complete before the next release");
        wait_edges(RECOMMENDED_CYCLES + 2, 1'b1, edges);
        check(REQUEST_DURING_ENTRY, ready === 1'b1, "no READY after the request that came during entry");
        sleep(40);

        // Code written with the request, then rewritten on every cycle of wake-up and while awake
        $display("logic_tb: code written during wake-up and while awake");
        @(negedge clock);
        trim_code = 6'd20;
        intended_code = 6'd20;
        request = 1'b1;
        for (int cycle = 0; cycle < RECOMMENDED_CYCLES + 20; cycle++) begin
            @(negedge clock);
            trim_code = 6'(40 + cycle);
        end
        sleep(2);
        check(TRIM_FOLLOWS_CODE, trim === trim_code,
              $sformatf("TRIM %0d asleep after trim_code %0d was written awake", trim, trim_code));
        intended_code = trim_code;

        // Production trim
        $display("logic_tb: two-reading linear trim");
        linear_trim(chosen, valid);

        // Find the nearest code by reading every code
        $display("logic_tb: reading every code");
        nearest = -1;
        best_error = 1.0;
        for (int code = 0; code < 64; code++) begin
            read_code(code, reading);
            if ((reading - TARGET_V) ** 2 < best_error ** 2) begin
                best_error = reading - TARGET_V;
                if (best_error < 0) best_error = -best_error;
                nearest = code;
            end
        end
        sleep(4);
        $display("logic_tb: nearest code %0d, %.4f mV from %.3f V", nearest, 1e3 * best_error, TARGET_V);
        check(TRIM_NEAREST_CODE, valid && chosen == nearest,
              $sformatf("linear trim chose code %0d, the nearest is %0d", chosen, nearest));

        // Report every failed or unexercised check
        begin
            int failed;
            failed = 0;
            for (int index = 0; index < CHECK_COUNT; index++) begin
                if (check_runs[index] == 0) begin
                    $display("FAILED %s: never exercised", check_names[index]);
                    failed++;
                end else if (check_failures[index] > 0) begin
                    $display("FAILED %s: %0d of %0d evaluations, first %s", check_names[index],
                             check_failures[index], check_runs[index], check_details[index]);
                    failed++;
                end
            end
            $display("logic_tb summary: checks %0d failed %0d", CHECK_COUNT, failed);
        end
        $finish;
    end

endmodule
