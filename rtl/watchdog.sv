// Phase activity watchdog. Phase 0 and phase 9 each clock a 3-bit Gray counter, and each count is
// brought into the ref_clk domain through two flops on the falling edge. Every 16 cycles of
// ref_clk the counts gained are compared with 12, and a line that gave fewer edges on either phase
// is a line fault. The window starts again whenever enable is low (a flag holds, or the preset is
// on), and q is never read, because a stopped line leaves the latches holding the lock pattern.
module watchdog (
    input  logic clock,
    input  logic reset_n,
    input  logic phase_reset_n,
    input  logic phase0_clock,
    input  logic phase9_clock,
    input  logic enable,
    output logic line_fault
);

    localparam int WINDOW_CYCLES = 16;
    localparam logic [4:0] MINIMUM = 5'd12;

    logic [4:0] phase0_total;
    logic [4:0] phase9_total;
    logic [3:0] window;
    logic       window_end;
    logic       clear;

    // Counters on the line. phase0_clock is the output of phase 0's clock buffer and phase9_clock
    // that of phase 9's dummy buffer, so the counters load two equal buffers and phase 0 and
    // phase 9 keep equal loads.
    phase_activity #(.MINIMUM(MINIMUM)) phase0_activity (
        .clock        (clock),
        .reset_n      (reset_n),
        .phase_reset_n(phase_reset_n),
        .phase_clock  (phase0_clock),
        .clear        (clear),
        .total        (phase0_total)
    );

    phase_activity #(.MINIMUM(MINIMUM)) phase9_activity (
        .clock        (clock),
        .reset_n      (reset_n),
        .phase_reset_n(phase_reset_n),
        .phase_clock  (phase9_clock),
        .clear        (clear),
        .total        (phase9_total)
    );

    // Window of 16 cycles
    assign window_end = (window == 4'(WINDOW_CYCLES - 1));
    assign clear = !enable || window_end;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            window <= 4'd0;
            line_fault <= 1'b0;
        end else begin
            line_fault <= enable && window_end && ((phase0_total < MINIMUM) || (phase9_total < MINIMUM));
            window <= clear ? 4'd0 : window + 4'd1;
        end
    end

endmodule
