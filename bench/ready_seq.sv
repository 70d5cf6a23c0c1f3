// Sequencer for the READY co-simulation
`timescale 1ns/1ps

module ready_seq (
    input  logic [2:0] inputs,
    output logic [9:0] outputs
);

    // Recommended wake and settle counts at a 1 MHz clock, mid trim code, hold enabled
    // Hold and sample for a few cycles only, because the deck judges READY and the core's
    // wake-up in the refresh, and not the droop or the top-up.
    lampwake_seq sequencer (
        .clock          (inputs[2]),
        .reset_n        (inputs[1]),
        .request        (inputs[0]),
        .ready_cycles   (10'd8),
        .trim_code      (6'd32),
        .hold_enable    (1'b1),
        .refresh_cycles (16'd2),
        .settle_cycles  (10'd8),
        .sample_cycles  (10'd4),
        .pd             (outputs[9]),
        .ready          (outputs[8]),
        .hold           (outputs[7]),
        .sample         (outputs[6]),
        .trim           (outputs[5:0])
    );

endmodule
