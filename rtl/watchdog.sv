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
    localparam int MINIMUM_COUNT = 12;
    localparam logic [4:0] MINIMUM = 5'(MINIMUM_COUNT);

    logic [2:0] phase0_gray;
    logic [2:0] phase9_gray;
    logic [2:0] phase0_first;
    logic [2:0] phase9_first;
    logic [2:0] phase0_synced;
    logic [2:0] phase9_synced;
    logic [2:0] phase0_binary;
    logic [2:0] phase9_binary;
    logic [2:0] phase0_previous;
    logic [2:0] phase9_previous;
    logic [2:0] phase0_step;
    logic [2:0] phase9_step;
    logic [4:0] phase0_total;
    logic [4:0] phase9_total;
    logic [4:0] phase0_count;
    logic [4:0] phase9_count;
    logic [3:0] window;

    // Counters on the line. phase0_clock is the output of phase 0's clock buffer and phase9_clock
    // that of phase 9's dummy buffer, so the counters load two equal buffers and phase 0 and
    // phase 9 keep equal loads.
    gray_counter phase0_counter (
        .clock  (phase0_clock),
        .reset_n(phase_reset_n),
        .count  (phase0_gray)
    );

    gray_counter phase9_counter (
        .clock  (phase9_clock),
        .reset_n(phase_reset_n),
        .count  (phase9_gray)
    );

    // Synchronizers on the falling edge, half a cycle away from phase 0 in lock. A Gray count read
    // while it changes is either the old or the new count, so at most one count is lost.
    always_ff @(negedge clock or negedge reset_n) begin
        if (!reset_n) begin
            phase0_first <= 3'b000;
            phase9_first <= 3'b000;
            phase0_synced <= 3'b000;
            phase9_synced <= 3'b000;
        end else begin
            phase0_first <= phase0_gray;
            phase9_first <= phase9_gray;
            phase0_synced <= phase0_first;
            phase9_synced <= phase9_first;
        end
    end

    // Counts gained each cycle
    assign phase0_binary = {phase0_synced[2], ^phase0_synced[2:1], ^phase0_synced};
    assign phase9_binary = {phase9_synced[2], ^phase9_synced[2:1], ^phase9_synced};
    assign phase0_step = phase0_binary - phase0_previous;
    assign phase9_step = phase9_binary - phase9_previous;
    assign phase0_total = phase0_count + {2'b00, phase0_step};
    assign phase9_total = phase9_count + {2'b00, phase9_step};

    // Window of 16 cycles
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            phase0_previous <= 3'b000;
            phase9_previous <= 3'b000;
            phase0_count <= 5'd0;
            phase9_count <= 5'd0;
            window <= 4'd0;
            line_fault <= 1'b0;
        end else begin
            phase0_previous <= phase0_binary;
            phase9_previous <= phase9_binary;
            line_fault <= 1'b0;

            if (!enable) begin
                phase0_count <= 5'd0;
                phase9_count <= 5'd0;
                window <= 4'd0;
            end else if (window == 4'(WINDOW_CYCLES - 1)) begin
                line_fault <= (phase0_total < MINIMUM) || (phase9_total < MINIMUM);
                phase0_count <= 5'd0;
                phase9_count <= 5'd0;
                window <= 4'd0;
            end else begin
                phase0_count <= (phase0_total > MINIMUM) ? MINIMUM : phase0_total;
                phase9_count <= (phase9_total > MINIMUM) ? MINIMUM : phase9_total;
                window <= window + 4'd1;
            end
        end
    end

endmodule
