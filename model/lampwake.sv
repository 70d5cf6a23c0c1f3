// lampwake real-number model
`timescale 1ns/1ps

module lampwake_model #(
    // Defaults are the model bench's figures at tt on the extracted core. Override them with
    // the figures of another corner from that bench's run folder.

    // Static VREF at code 32, 27 C and 3.3 V
    parameter real vref_27_v = 1.2007,
    parameter real tempco_ppm_per_c = 5.03,
    parameter real curvature_ppm_per_c2 = -0.318,
    parameter real slope_mv_per_code = 2.231,
    parameter real line_mv_per_v = -0.045,

    // Supplies that the macro needs
    // AVDD is held to the bottom of its specified range, where the model has been measured.
    // DVDD below 0.5 V counts as lost, as lw_ctl then reads PD as high. That threshold is a
    // round figure below the 1.08 V minimum, not a measured one, because the dvdd_loss bench
    // takes DVDD all the way to 0 V.
    parameter real avdd_minimum_v = 2.7,
    parameter real dvdd_minimum_v = 0.5,

    // Start-up kick of vref_core after PD release, then its loop
    parameter real core_delay_us = 0.202,
    parameter real core_slew_v_per_us = 0.688,
    parameter real core_handover_mv = -118.8,
    parameter real core_tau_us = 0.198,
    parameter real core_overshoot_mv = 0.0,
    parameter real core_overshoot_tau_us = 0.198,

    // Buffer from vref_core to VREF, with its wake boost
    parameter real buffer_hold_us = 0.896,
    parameter real buffer_slew_v_per_us = 1.92,
    parameter real buffer_tau_us = 0.364,
    parameter real buffer_boost_lag_mv = 47.9,
    parameter real buffer_boost_tau_us = 0.319,
    parameter real buffer_sink_v_per_us = 0.189,

    // DC output resistance of VREF while the buffer drives it
    parameter real output_resistance_ohm = 0.055,

    // Hold capacitor and its fine switch
    // First-cut figures, not yet measured. A positive droop lowers the held voltage, and a
    // positive step raises it.
    parameter real hold_droop_mv_per_ms = 0.02,
    parameter real hold_step_mv = 0.05,
    parameter real refresh_step_mv = 0.05,
    parameter real sample_tau_us = 5.0,

    // Time step of the model
    parameter real step_ns = 10.0
) (
    input  real        avdd,
    input  real        dvdd,
    input  logic       pd,
    // Leave HOLD and SAMPLE low when a bench does not connect them, so that a bench written
    // before the hold mode runs as before.
    input  logic       hold = 1'b0,
    input  logic       sample = 1'b0,
    input  logic [5:0] trim,
    input  real        temperature,
    input  real        iload,
    output real        vref
);

    localparam real reference_temperature_c = 27.0;
    localparam real reference_avdd_v = 3.3;
    localparam integer mid_code = 32;
    localparam real step_us = step_ns * 1e-3;

    real core;
    real overshoot;
    real held;
    real buffer_input;
    real output_level;
    real awake_us;
    real core_us;
    real target;
    real lag;
    real rate;
    logic awake;
    logic unknown_control;
    logic sampled;
    logic armed;
    logic core_asleep;
    logic coarse;
    logic fine;
    logic fine_before;
    logic driving;
    logic catching;
    logic kicking;
    logic warned;

    function automatic real clamp(input real value, input real low, input real high);
        if (value < low)
            return low;
        if (value > high)
            return high;
        return value;
    endfunction

    // Static VREF from temperature, code and supply
    function automatic real static_vref(input real celsius, input integer code, input real supply);
        real offset;
        offset = celsius - reference_temperature_c;
        return vref_27_v * (1.0 + 1e-6 * (tempco_ppm_per_c * offset + curvature_ppm_per_c2 * offset * offset))
            + 1e-3 * slope_mv_per_code * (code - mid_code)
            + 1e-3 * line_mv_per_v * (supply - reference_avdd_v);
    endfunction

    // Read PD as high while DVDD or AVDD is missing
    // An unknown PD, TRIM, HOLD or SAMPLE holds VREF at 0 V, so that a bench which expects
    // 1.2 V sees the fault. Test each pin on its own, because Icarus reads a concatenation
    // that holds an input left at its default value as unknown.
    always_comb begin
        unknown_control = $isunknown(trim) || $isunknown(hold) || $isunknown(sample);
        awake = avdd >= avdd_minimum_v && dvdd >= dvdd_minimum_v && pd === 1'b0 && !unknown_control;
    end

    initial begin
        core = 0.0;
        overshoot = 0.0;
        held = 0.0;
        output_level = 0.0;
        awake_us = 0.0;
        core_us = 0.0;
        sampled = 1'b0;
        armed = 1'b0;
        fine_before = 1'b0;
        driving = 1'b0;
        catching = 1'b0;
        kicking = 1'b1;
        warned = 1'b0;
    end

    always begin
        #(step_ns);

        // Warn once about unknown controls
        if (!warned && avdd >= avdd_minimum_v && dvdd >= dvdd_minimum_v && pd === 1'b0 && unknown_control) begin
            $display("lampwake_model: TRIM, HOLD or SAMPLE is unknown while PD is low at %0t, VREF held at 0 V", $time);
            warned = 1'b1;
        end

        // Power down, clear the armed state and empty the capacitor onto VREF
        if (!awake) begin
            core = 0.0;
            overshoot = 0.0;
            held = 0.0;
            output_level = 0.0;
            awake_us = 0.0;
            core_us = 0.0;
            sampled = 1'b0;
            armed = 1'b0;
            fine_before = 1'b0;
            driving = 1'b0;
            catching = 1'b0;
            kicking = 1'b1;
        end else begin
            awake_us = awake_us + step_us;
            target = static_vref(temperature, trim, avdd);

            // Arm on the first fall of SAMPLE after PD release
            if (sample === 1'b1)
                sampled = 1'b1;
            else if (sampled)
                armed = 1'b1;

            // Decode the switches as lw_ctl does
            core_asleep = armed && hold === 1'b1;
            coarse = !armed && sample !== 1'b1;
            fine = sample === 1'b1 && !core_asleep;

            // Sleep the core in hold, and restart its wake-up when it wakes
            if (core_asleep) begin
                core = 0.0;
                overshoot = 0.0;
                core_us = 0.0;
                kicking = 1'b1;
            end else begin
                core_us = core_us + step_us;

                // Ramp vref_core up at the kick's slew until the loop takes over
                // The loop aims above its target by an overshoot that fades slowly.
                if (kicking && core_us > core_delay_us) begin
                    core = core + step_us * core_slew_v_per_us;
                    if (core >= target + 1e-3 * core_handover_mv) begin
                        kicking = 1'b0;
                        core = target + 1e-3 * core_handover_mv;
                        overshoot = 1e-3 * core_overshoot_mv;
                    end
                end else if (!kicking) begin
                    overshoot = overshoot - step_us * overshoot / core_overshoot_tau_us;
                    core = core + step_us * (target + overshoot - core) / core_tau_us;
                end
            end

            // Inject the fine switch's charge as it closes and as it opens
            if (fine && !fine_before)
                held = held + 1e-3 * refresh_step_mv;
            else if (!fine && fine_before)
                held = held + 1e-3 * hold_step_mv;
            fine_before = fine;

            // Top the capacitor up from vref_core through the isolating resistance, or let it droop
            if (fine)
                held = held + step_us * (core - held) / sample_tau_us;
            else if (!coarse)
                held = held - 1e-6 * hold_droop_mv_per_ms * step_us;

            // Feed the buffer from vref_core until armed, and from the capacitor after
            buffer_input = armed ? held : core;

            // Follow the buffer's input once its bias has settled
            // The boost adds its own term once the lag passes its threshold, so VREF follows a rising
            // input within tens of millivolts instead of lag / tau. The buffer keeps its bias in hold.
            driving = awake_us > buffer_hold_us;
            if (driving) begin
                lag = buffer_input - output_level;
                rate = lag / buffer_tau_us;
                if (lag > 1e-3 * buffer_boost_lag_mv)
                    rate = rate + (lag - 1e-3 * buffer_boost_lag_mv) / buffer_boost_tau_us;

                // Catch up at the slew rate
                // Once the rate reaches the slew rate the lag detector saturates, and VREF slews on
                // until it comes within the boost threshold, as the transistors do once their bias has settled.
                // Never pass the input within a step.
                catching = (catching || rate >= buffer_slew_v_per_us) && lag > 1e-3 * buffer_boost_lag_mv;
                if (catching)
                    rate = clamp(lag / step_us, 0.0, buffer_slew_v_per_us);
                output_level = output_level + step_us * clamp(rate, -buffer_sink_v_per_us, buffer_slew_v_per_us);
            end
        end

        // Draw the load through the output resistance once the buffer drives VREF
        // The clamps hold VREF at 0 V before that whatever the load, as their resistance is not modelled.
        vref = driving ? output_level - iload * output_resistance_ohm : output_level;

        // Charge the capacitor from VREF through the coarse switch
        if (awake && coarse)
            held = vref;

        // Wait for a pin to move while asleep
        // Nothing moves in power-down, so a bench that keeps the macro asleep for long
        // spends no steps on it.
        if (!awake)
            @(avdd or dvdd or pd or hold or sample or trim);
    end

endmodule
