// Sequencer for the READY co-simulation
`timescale 1ns/1ps

module ready_seq (
    input  logic [2:0] inputs,
    output logic [7:0] outputs
);

    // Recommended count at a 1 MHz clock, mid trim code, hold disabled
    // HOLD and SAMPLE are left out of the output vector, because this deck judges the
    // wake-up alone.
    lampwake_seq sequencer (
        .clock          (inputs[2]),
        .reset_n        (inputs[1]),
        .request        (inputs[0]),
        .ready_cycles   (10'd8),
        .trim_code      (6'd32),
        .hold_enable    (1'b0),
        .refresh_cycles (16'd1000),
        .settle_cycles  (10'd8),
        .sample_cycles  (10'd16),
        .pd             (outputs[7]),
        .ready          (outputs[6]),
        .trim           (outputs[5:0]),
        .hold           (),
        .sample         ()
    );

endmodule
