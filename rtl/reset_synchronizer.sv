// Reset for the ref_clk domain, asserted at once and released on a clock edge
module reset_synchronizer (
    input  logic clock,
    input  logic reset_n,
    output logic reset_sync_n
);

    logic first;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            first <= 1'b0;
            reset_sync_n <= 1'b0;
        end else begin
            first <= 1'b1;
            reset_sync_n <= first;
        end
    end

endmodule
