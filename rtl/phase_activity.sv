// Edges of one line phase in the ref_clk domain. A 3-bit Gray counter on the phase is brought in
// through two flops on the falling edge of clock, and total is the count held so far plus the
// edges gained this cycle. The held count saturates at MINIMUM, and clear starts it again.
module phase_activity #(
    parameter logic [4:0] MINIMUM = 5'd12
) (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       phase_reset_n,
    input  logic       phase_clock,
    input  logic       clear,
    output logic [4:0] total
);

    logic [2:0] gray;
    logic [2:0] first;
    logic [2:0] synced;
    logic [2:0] binary;
    logic [2:0] previous;
    logic [2:0] step;
    logic [4:0] count;

    gray_counter counter (
        .clock  (phase_clock),
        .reset_n(phase_reset_n),
        .count  (gray)
    );

    // Synchronizer on the falling edge, half a cycle away from phase 0 in lock. A Gray count read
    // while it changes is either the old or the new count, so at most one count is lost.
    always_ff @(negedge clock or negedge reset_n) begin
        if (!reset_n) begin
            first <= 3'b000;
            synced <= 3'b000;
        end else begin
            first <= gray;
            synced <= first;
        end
    end

    assign binary = {synced[2], ^synced[2:1], ^synced};
    assign step = binary - previous;
    assign total = count + {2'b00, step};

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            previous <= 3'b000;
            count <= 5'd0;
        end else begin
            previous <= binary;
            if (clear)
                count <= 5'd0;
            else
                count <= (total > MINIMUM) ? MINIMUM : total;
        end
    end

endmodule
