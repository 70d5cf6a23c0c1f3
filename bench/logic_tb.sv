// Sequencer bench around the model
`timescale 1ns/1ps

module logic_tb;

    localparam real HALF_PERIOD_NS = 500.0;
    localparam int  RECOMMENDED_CYCLES = 8;
    localparam int  RECOMMENDED_REFRESH = 1000;
    localparam int  RECOMMENDED_SETTLE = 8;
    localparam int  RECOMMENDED_SAMPLE = 16;
    localparam real TARGET_V = 1.200;
    localparam real BAND_V = 0.002;
    localparam real NOMINAL_SLOPE_V = 0.002;

    // Drooping model and its long hold
    // 0.5 mV/ms leaves the 2 mV band 4 ms into a hold of 5 ms.
    localparam real DROOP_MV_PER_MS = 0.5;
    localparam int  DROOP_REFRESH = 5000;
    localparam real DEPARTURE_MS = 1e3 * BAND_V / DROOP_MV_PER_MS;

    // Checks
    localparam int READY_WITH_PD          = 0;
    localparam int READY_COUNT            = 1;
    localparam int READY_COUNT_ZERO       = 2;
    localparam int READY_SETTLED          = 3;
    localparam int READY_BEFORE_PD        = 4;
    localparam int TRIM_FROZEN_AWAKE      = 5;
    localparam int TRIM_BEFORE_RELEASE    = 6;
    localparam int TRIM_FOLLOWS_CODE      = 7;
    localparam int TRIM_APPLIED           = 8;
    localparam int TRIM_NEAREST_CODE      = 9;
    localparam int DROP_DURING_ARMING     = 10;
    localparam int DROP_DURING_WAKE       = 11;
    localparam int REQUEST_DURING_ENTRY   = 12;
    localparam int OUTPUTS_ON_EDGES       = 13;
    localparam int HOLD_SAMPLE_AWAKE      = 14;
    localparam int SAMPLE_BEFORE_HOLD     = 15;
    localparam int SETTLE_BEFORE_SAMPLE   = 16;
    localparam int REFRESH_COUNTS         = 17;
    localparam int REFRESH_COUNTS_ZERO    = 18;
    localparam int READY_THROUGH_HOLD     = 19;
    localparam int DROP_DURING_HOLD       = 20;
    localparam int DROP_DURING_SETTLE     = 21;
    localparam int DROP_DURING_SAMPLE     = 22;
    localparam int HOLD_ENABLE_RISING     = 23;
    localparam int HOLD_ENABLE_FALLING    = 24;
    localparam int REFRESH_BELOW_SETTLE   = 25;
    localparam int READY_NEAR_SETTLED     = 26;
    localparam int DROOP_DEPARTURE_SEEN   = 27;
    localparam int CHECK_COUNT            = 28;

    string check_names [CHECK_COUNT] = '{
        "ready_with_pd", "ready_count", "ready_count_zero", "ready_settled", "ready_before_pd",
        "trim_frozen_awake", "trim_before_release", "trim_follows_code", "trim_applied",
        "trim_nearest_code", "drop_during_arming", "drop_during_wake", "request_during_entry",
        "outputs_on_edges", "hold_sample_awake", "sample_before_hold", "settle_before_sample",
        "refresh_counts", "refresh_counts_zero", "ready_through_hold", "drop_during_hold",
        "drop_during_settle", "drop_during_sample", "hold_enable_rising", "hold_enable_falling",
        "refresh_below_settle", "ready_near_settled", "droop_departure_seen"
    };
    int    check_runs [CHECK_COUNT];
    int    check_failures [CHECK_COUNT];
    string check_details [CHECK_COUNT];

    logic        clock = 1'b0;
    logic        reset_n = 1'b0;
    logic        request = 1'b0;
    logic [9:0]  ready_cycles = 10'(RECOMMENDED_CYCLES);
    logic [5:0]  trim_code = 6'd32;
    logic [5:0]  intended_code = 6'd32;
    logic        hold_enable = 1'b0;
    logic [15:0] refresh_cycles = 16'(RECOMMENDED_REFRESH);
    logic [9:0]  settle_cycles = 10'(RECOMMENDED_SETTLE);
    logic [9:0]  sample_cycles = 10'(RECOMMENDED_SAMPLE);
    logic        pd;
    logic        ready;
    logic [5:0]  trim;
    logic        hold;
    logic        sample;

    real avdd = 3.3;
    real dvdd = 1.2;
    real temperature = 27.0;
    real iload = 0.0;
    real vref;
    real vref_drooping;

    // Park either model in power-down while it is not watched
    // A parked model takes no steps, which keeps the long counts of 0 quick.
    logic model_parked = 1'b0;
    logic droop_running = 1'b0;

    lampwake_seq sequencer (.*);

    lampwake_model macro (
        .avdd, .dvdd, .pd(pd || model_parked), .hold, .sample, .trim, .temperature, .iload, .vref
    );

    // Drooping model
    // Its switch steps are 0, so that VREF leaves the band at a time known from the droop alone.
    lampwake_model #(
        .hold_droop_mv_per_ms(DROOP_MV_PER_MS),
        .hold_step_mv(0.0),
        .refresh_step_mv(0.0)
    ) drooping (
        .avdd, .dvdd, .pd(pd || !droop_running), .hold, .sample, .trim, .temperature, .iload,
        .vref(vref_drooping)
    );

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

    // Cycles that a programmed count waits
    function automatic int short_wait(input logic [9:0] cycles);
        return cycles == 10'd0 ? 1024 : int'(cycles);
    endfunction

    function automatic int refresh_wait(input logic [15:0] cycles);
        return cycles == 16'd0 ? 65536 : int'(cycles);
    endfunction

    // Edge monitor
    // Outputs are read 1 ns after each rising edge and compared with the previous edge, so
    // the checks see registered values and no race with the clock. Inputs change only on
    // falling edges, so the values read here are those that the edge sampled.
    localparam int CYCLE_LIMIT = 120000;
    bit         monitoring = 1'b0;
    int         edge_index = 0;
    int         release_edge = -1;
    int         expected_cycles = 0;
    logic       pd_before;
    logic       ready_before;
    logic [5:0] trim_before;
    logic       hold_before;
    logic       sample_before;
    real        last_edge_ns = 0.0;

    // Hold and refresh edges of the current wake-up
    bit         ready_reached = 1'b0;
    bit         settle_pending = 1'b0;
    int         enable_low_edge = -1;
    int         sample_rise_edge = -1;
    int         sample_fall_edge = -1;
    int         hold_rise_edge = -1;
    int         hold_fall_edge = -1;
    int         refresh_expected = 0;
    int         settle_expected = 0;
    bit         refresh_zero = 1'b0;
    bit         settle_zero = 1'b0;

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
                ready_reached = 1'b0;
                settle_pending = 1'b0;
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

            // Keep HOLD and SAMPLE low until READY, and raise SAMPLE with READY
            if (pd === 1'b1 || (pd === 1'b0 && !ready_reached && ready !== 1'b1)) begin
                check(HOLD_SAMPLE_AWAKE, hold === 1'b0 && sample === 1'b0,
                      $sformatf("HOLD %b and SAMPLE %b with PD %b before READY", hold, sample, pd));
            end
            if (ready_before !== 1'b1 && ready === 1'b1) begin
                check(HOLD_SAMPLE_AWAKE, sample === 1'b1 && hold === 1'b0, "SAMPLE did not rise with READY");
                ready_reached = 1'b1;
                sample_rise_edge = edge_index;
            end

            // Note the last edge that saw the hold disabled
            if (hold_enable !== 1'b1) begin
                enable_low_edge = edge_index;
            end

            // Never raise HOLD and SAMPLE together
            check(SAMPLE_BEFORE_HOLD, !(hold === 1'b1 && sample === 1'b1), "HOLD and SAMPLE both high");

            // Raise HOLD only while READY is high, one edge after SAMPLE fell
            if (hold_before === 1'b0 && hold === 1'b1) begin
                check(SAMPLE_BEFORE_HOLD, sample_before === 1'b0 && sample === 1'b0,
                      "HOLD rose less than one edge after SAMPLE fell");
                check(HOLD_SAMPLE_AWAKE, ready === 1'b1 && pd === 1'b0, "HOLD rose without READY");
                check(REFRESH_COUNTS, edge_index - sample_fall_edge == 1,
                      $sformatf("HOLD rose %0d edges after SAMPLE fell", edge_index - sample_fall_edge));
                hold_rise_edge = edge_index;
                refresh_expected = refresh_wait(refresh_cycles);
                refresh_zero = refresh_cycles == 16'd0;
            end

            // End each hold after the refresh count, unless disabled or powered down
            if (hold_before === 1'b1 && hold === 1'b0 && pd === 1'b0) begin
                if (hold_enable === 1'b1) begin
                    check(refresh_zero ? REFRESH_COUNTS_ZERO : REFRESH_COUNTS,
                          edge_index - hold_rise_edge == refresh_expected,
                          $sformatf("HOLD high for %0d cycles, programmed %0d", edge_index - hold_rise_edge,
                                    refresh_expected));
                end
                hold_fall_edge = edge_index;
                settle_pending = 1'b1;
                settle_expected = short_wait(settle_cycles);
                settle_zero = settle_cycles == 10'd0;
            end

            // Raise SAMPLE after a hold only once the core has settled
            if (sample_before === 1'b0 && sample === 1'b1 && pd === 1'b0) begin
                if (settle_pending) begin
                    check(SETTLE_BEFORE_SAMPLE, edge_index - hold_fall_edge >= settle_expected,
                          $sformatf("SAMPLE rose %0d edges after HOLD fell, settle count %0d",
                                    edge_index - hold_fall_edge, settle_expected));
                    check(settle_zero ? REFRESH_COUNTS_ZERO : REFRESH_COUNTS,
                          edge_index - hold_fall_edge == settle_expected,
                          $sformatf("SAMPLE rose %0d edges after HOLD fell, programmed %0d",
                                    edge_index - hold_fall_edge, settle_expected));
                    settle_pending = 1'b0;
                end
                sample_rise_edge = edge_index;
            end

            // Drop SAMPLE a sample count after it rose or after the hold was last seen disabled
            if (sample_before === 1'b1 && sample === 1'b0 && pd === 1'b0) begin
                int counted_from;
                counted_from = sample_rise_edge > enable_low_edge ? sample_rise_edge : enable_low_edge;
                check(sample_cycles == 10'd0 ? REFRESH_COUNTS_ZERO : REFRESH_COUNTS,
                      edge_index - counted_from == short_wait(sample_cycles),
                      $sformatf("SAMPLE fell %0d edges after its count started, programmed %0d",
                                edge_index - counted_from, short_wait(sample_cycles)));
                sample_fall_edge = edge_index;
            end

            // Keep READY high through hold and refresh while the request stays
            if (ready_before === 1'b1 && (hold_before === 1'b1 || sample_before === 1'b0)) begin
                check(READY_THROUGH_HOLD, ready === 1'b1 || request !== 1'b1,
                      "READY fell in hold or refresh with the request high");
            end
        end
        pd_before = pd;
        ready_before = ready;
        trim_before = trim;
        hold_before = hold;
        sample_before = sample;
    end

    // Outputs change only on rising edges
    always @(pd or ready or trim or hold or sample) begin
        if (monitoring) begin
            check(OUTPUTS_ON_EDGES, $realtime == last_edge_ns, "an output changed between clock edges");
        end
    end

    // Settling window
    // VREF is followed from each rise of READY until the request drops, and judged against
    // its value at the end. Windows of a count below the recommended one are not judged,
    // nor those of a parked model.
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

    // Distance from the model's settled value
    function automatic real distance(input real value);
        real settled;
        settled = macro.static_vref(temperature, trim, avdd) - iload * macro.output_resistance_ohm;
        return value > settled ? value - settled : settled - value;
    endfunction

    // Judge VREF while READY is high after the recommended counts
    function automatic bit judged();
        return ready === 1'b1 && window_open && window_cycles >= RECOMMENDED_CYCLES
            && short_wait(settle_cycles) >= RECOMMENDED_SETTLE;
    endfunction

    // Departure from the settled value
    // Every step of the model is judged. The drooping model must leave the band in its long
    // hold, which shows that the judgement can fail.
    real departure_ns = -1.0;

    // Format the detail only on a failure, because this runs at every step of the model.
    always @(vref or ready) begin
        if (!model_parked && judged()) begin
            if (distance(vref) <= BAND_V) begin
                check(READY_NEAR_SETTLED, 1'b1, "");
            end else begin
                check(READY_NEAR_SETTLED, 1'b0,
                      $sformatf("VREF %.4f V with READY high, %.3f mV from its settled value", vref,
                                1e3 * distance(vref)));
            end
        end
    end

    always @(vref_drooping or ready) begin
        if (droop_running && judged() && departure_ns < 0.0 && distance(vref_drooping) > BAND_V) begin
            departure_ns = $realtime;
        end
    end

    task automatic close_window();
        real final_v;
        final_v = vref;
        if (window_open && window_cycles >= RECOMMENDED_CYCLES && !model_parked) begin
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

    // Read one output by name
    function automatic logic output_of(input string name);
        if (name == "pd") return pd;
        if (name == "ready") return ready;
        if (name == "hold") return hold;
        if (name == "sample") return sample;
        return 1'bx;
    endfunction

    // Wait for an output level, counting edges
    task automatic wait_output(input string name, input logic level, input int limit, output int edges);
        edges = 0;
        while (output_of(name) !== level && edges < limit) begin
            @(posedge clock);
            #1;
            edges++;
        end
    endtask

    // Program the hold counts on a falling edge
    task automatic program_hold(input bit enable, input int refresh, input int settle, input int sampled);
        @(negedge clock);
        hold_enable = enable;
        refresh_cycles = 16'(refresh);
        settle_cycles = 10'(settle);
        sample_cycles = 10'(sampled);
    endtask

    // Drop the request in one phase of the hold mode
    // READY must fall on the next edge with HOLD and SAMPLE as they were, and PD must rise
    // on the edge after with both low.
    task automatic drop_during(input int index, input string phase);
        bit   reached;
        int   edges;
        logic hold_seen;
        logic sample_seen;
        bit   in_phase;
        bit   first_edge;
        bit   second_edge;

        program_hold(1'b1, 20, RECOMMENDED_SETTLE, RECOMMENDED_SAMPLE);
        wake(RECOMMENDED_CYCLES, reached);

        // Reach the phase
        wait_output("hold", 1'b1, 40, edges);
        if (phase != "hold") begin
            wait_output("hold", 1'b0, 40, edges);
        end
        if (phase == "sample") begin
            wait_output("sample", 1'b1, 40, edges);
        end
        repeat (2) @(posedge clock);

        // Drop the request and follow the next two edges
        @(negedge clock);
        close_window();
        hold_seen = hold;
        sample_seen = sample;
        in_phase = phase == "hold" ? hold_seen === 1'b1 && sample_seen === 1'b0
                 : phase == "settle" ? hold_seen === 1'b0 && sample_seen === 1'b0
                 : hold_seen === 1'b0 && sample_seen === 1'b1;
        request = 1'b0;
        @(posedge clock);
        #1;
        first_edge = ready === 1'b0 && pd === 1'b0 && hold === hold_seen && sample === sample_seen;
        @(posedge clock);
        #1;
        second_edge = ready === 1'b0 && pd === 1'b1 && hold === 1'b0 && sample === 1'b0;
        check(index, reached && in_phase && first_edge && second_edge,
              $sformatf("request dropped with HOLD %b and SAMPLE %b: first edge %0d, second edge %0d",
                        hold_seen, sample_seen, first_edge, second_edge));
        repeat (2) @(posedge clock);
    endtask

    // Disable the hold in one phase, and watch for the sample and settle counts after
    // The capacitor must end connected with SAMPLE high and no further hold, and SAMPLE
    // rises a settle count after HOLD fell, or at once where the core never slept.
    task automatic disable_during(input string phase);
        int   edges;
        int   start_edge;
        int   sample_edge;
        int   expected_edge;
        logic hold_seen;
        logic sample_seen;
        bit   in_phase;
        bit   hold_high;
        bit   sample_fell;

        // Reach the phase from tracking with the hold enabled
        if (phase == "entering") begin
            wait_output("sample", 1'b0, 40, edges);
        end else begin
            wait_output("hold", 1'b1, 40, edges);
            if (phase == "hold") begin
                repeat (3) @(posedge clock);
            end else begin
                wait_output("hold", 1'b0, 40, edges);
                if (phase == "sample") begin
                    wait_output("sample", 1'b1, 40, edges);
                end
                repeat (2) @(posedge clock);
            end
        end

        // Disable and follow the edges after
        @(negedge clock);
        hold_seen = hold;
        sample_seen = sample;
        in_phase = phase == "hold" ? hold_seen === 1'b1
                 : phase == "sample" ? hold_seen === 1'b0 && sample_seen === 1'b1
                 : hold_seen === 1'b0 && sample_seen === 1'b0;
        start_edge = edge_index;
        hold_enable = 1'b0;
        sample_edge = sample_seen === 1'b1 ? start_edge : -1;
        hold_high = 1'b0;
        sample_fell = 1'b0;
        repeat (RECOMMENDED_SETTLE + 3 * RECOMMENDED_SAMPLE) begin
            @(posedge clock);
            #1;
            hold_high |= hold === 1'b1;
            sample_fell |= sample === 1'b0 && sample_edge >= 0;
            if (sample === 1'b1 && sample_edge < 0) begin
                sample_edge = edge_index;
            end
        end

        // Expect SAMPLE a settle count after the hold ended, or at once
        expected_edge = phase == "hold" ? start_edge + 1 + RECOMMENDED_SETTLE
                      : phase == "settle" ? hold_fall_edge + RECOMMENDED_SETTLE
                      : phase == "entering" ? start_edge + 1
                      : start_edge;
        check(HOLD_ENABLE_FALLING,
              in_phase && !hold_high && !sample_fell && hold === 1'b0 && sample === 1'b1
              && ready === 1'b1 && sample_edge == expected_edge,
              $sformatf("hold disabled in %s: SAMPLE at edge %0d, expected %0d, HOLD high %0d, SAMPLE fell %0d",
                        phase, sample_edge, expected_edge, hold_high, sample_fell));

        // Enable the hold again
        @(negedge clock);
        hold_enable = 1'b1;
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
        bit  stayed;
        bit  recovered;
        int  hold_edges;
        int  settle_edges;
        int  sample_edges;
        real hold_start_ns;
        real hold_end_ns;

        // Reset
        repeat (3) @(negedge clock);
        reset_n = 1'b1;
        repeat (4) @(posedge clock);
        #1;
        pd_before = pd;
        ready_before = ready;
        trim_before = trim;
        hold_before = hold;
        sample_before = sample;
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

        // Hold and refresh at the recommended counts, for three periods
        $display("logic_tb: hold and refresh at %0d, %0d and %0d cycles", RECOMMENDED_REFRESH,
                 RECOMMENDED_SETTLE, RECOMMENDED_SAMPLE);
        program_hold(1'b1, RECOMMENDED_REFRESH, RECOMMENDED_SETTLE, RECOMMENDED_SAMPLE);
        wake(RECOMMENDED_CYCLES, reached);
        sleep(3 * (RECOMMENDED_REFRESH + RECOMMENDED_SETTLE + RECOMMENDED_SAMPLE + 1) + 40);

        // Request dropped in each phase
        $display("logic_tb: request dropped in hold, settle and sample");
        drop_during(DROP_DURING_HOLD, "hold");
        drop_during(DROP_DURING_SETTLE, "settle");
        drop_during(DROP_DURING_SAMPLE, "sample");

        // Hold enabled while awake
        $display("logic_tb: hold enabled while awake");
        program_hold(1'b0, 20, RECOMMENDED_SETTLE, RECOMMENDED_SAMPLE);
        wake(RECOMMENDED_CYCLES, reached);
        stayed = reached;
        repeat (40) begin
            @(posedge clock);
            #1;
            stayed &= hold === 1'b0 && sample === 1'b1;
        end

        // Enable for part of the sample count first, so that a count which does not restart shows
        @(negedge clock);
        hold_enable = 1'b1;
        repeat (RECOMMENDED_SAMPLE / 2) @(negedge clock);
        hold_enable = 1'b0;
        repeat (4) @(negedge clock);
        stayed &= hold === 1'b0 && sample === 1'b1;
        hold_enable = 1'b1;
        wait_output("sample", 1'b0, 2 * RECOMMENDED_SAMPLE, edges);
        @(posedge clock);
        #1;
        check(HOLD_ENABLE_RISING, stayed && edges == RECOMMENDED_SAMPLE && hold === 1'b1,
              $sformatf("SAMPLE fell %0d edges after the hold was enabled, programmed %0d, HOLD %b on the edge after",
                        edges, RECOMMENDED_SAMPLE, hold));

        // Hold disabled in each phase
        $display("logic_tb: hold disabled in hold, entry, settle and sample");
        disable_during("hold");
        disable_during("entering");
        disable_during("settle");
        disable_during("sample");
        sleep(4);

        // Refresh period shorter than the settle count
        $display("logic_tb: refresh of 3 cycles with a settle count of 12");
        program_hold(1'b1, 3, 12, 4);
        wake(RECOMMENDED_CYCLES, reached);
        stayed = reached;
        repeat (3) begin
            wait_output("hold", 1'b1, 20, edges);
            wait_output("hold", 1'b0, 20, hold_edges);
            wait_output("sample", 1'b1, 20, settle_edges);
            wait_output("sample", 1'b0, 20, sample_edges);
            stayed &= hold_edges == 3 && settle_edges == 12 && sample_edges == 4 && ready === 1'b1;
        end
        check(REFRESH_BELOW_SETTLE, stayed,
              $sformatf("last refresh held %0d, settled %0d and sampled %0d cycles, programmed 3, 12 and 4",
                        hold_edges, settle_edges, sample_edges));
        sleep(4);

        // Long hold with the drooping model alone
        // The first model is parked, because its holds are judged above and each model
        // costs seconds over this hold.
        $display("logic_tb: hold of %0d cycles, model drooping at %.2f mV/ms", DROOP_REFRESH, DROOP_MV_PER_MS);
        program_hold(1'b1, DROOP_REFRESH, RECOMMENDED_SETTLE, RECOMMENDED_SAMPLE);
        model_parked = 1'b1;
        droop_running = 1'b1;
        departure_ns = -1.0;
        wake(RECOMMENDED_CYCLES, reached);
        wait_output("sample", 1'b0, 2 * RECOMMENDED_SAMPLE, edges);
        hold_start_ns = last_edge_ns;
        wait_output("hold", 1'b1, 4, edges);
        wait_output("hold", 1'b0, DROOP_REFRESH + 4, edges);
        hold_end_ns = last_edge_ns;
        $display("logic_tb: drooping VREF %.3f mV from its settled value at the end of the hold",
                 1e3 * distance(vref_drooping));
        wait_output("sample", 1'b1, 2 * RECOMMENDED_SETTLE, edges);
        wait_output("sample", 1'b0, 2 * RECOMMENDED_SAMPLE, edges);
        if (departure_ns >= 0.0) begin
            $display("logic_tb: drooping VREF left the %.0f mV band %.3f ms into the hold", 1e3 * BAND_V,
                     1e-6 * (departure_ns - hold_start_ns));
        end
        recovered = distance(vref_drooping) < 0.25 * BAND_V;
        $display("logic_tb: drooping VREF %.3f mV from its settled value after the refresh",
                 1e3 * distance(vref_drooping));
        check(DROOP_DEPARTURE_SEEN,
              reached && recovered && hold_end_ns - hold_start_ns > 1e6 * (DEPARTURE_MS + 0.5)
              && departure_ns - hold_start_ns > 1e6 * (DEPARTURE_MS - 0.05)
              && departure_ns - hold_start_ns < 1e6 * (DEPARTURE_MS + 0.05),
              $sformatf("departure %.4f ms into the hold, expected %.2f ms, recovered %0d",
                        departure_ns < 0.0 ? -1.0 : 1e-6 * (departure_ns - hold_start_ns), DEPARTURE_MS, recovered));
        program_hold(1'b0, RECOMMENDED_REFRESH, RECOMMENDED_SETTLE, RECOMMENDED_SAMPLE);
        sleep(4);
        droop_running = 1'b0;

        // Counts of 0, with the model parked
        $display("logic_tb: refresh, settle and sample counts of 0, model parked");
        program_hold(1'b1, 0, 0, 0);
        wake(RECOMMENDED_CYCLES, reached);
        wait_output("sample", 1'b0, 1100, sample_edges);
        wait_output("hold", 1'b1, 4, edges);
        wait_output("hold", 1'b0, 65600, hold_edges);
        wait_output("sample", 1'b1, 1100, settle_edges);
        $display("logic_tb: sampled %0d, held %0d and settled %0d cycles", sample_edges, hold_edges, settle_edges);
        check(REFRESH_COUNTS_ZERO, reached && sample === 1'b1,
              $sformatf("no refresh with counts of 0: sampled %0d, held %0d and settled %0d cycles",
                        sample_edges, hold_edges, settle_edges));
        wait_output("sample", 1'b0, 1100, sample_edges);
        program_hold(1'b0, RECOMMENDED_REFRESH, RECOMMENDED_SETTLE, RECOMMENDED_SAMPLE);
        sleep(4);
        model_parked = 1'b0;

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
