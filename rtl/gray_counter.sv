// 3-bit Gray counter on a line phase
module gray_counter (
    input  logic       clock,
    input  logic       reset_n,
    output logic [2:0] count
);

    logic [2:0] binary;
    logic [2:0] next_binary;

    assign binary = {count[2], count[2] ^ count[1], count[2] ^ count[1] ^ count[0]};
    assign next_binary = binary + 3'd1;

    // The reset is released with no regard to this clock. That is safe, because the first count
    // after reset changes bit 0 alone, and a count lost there is within the watchdog's margin.
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n)
            count <= 3'b000;
        else
            count <= next_binary ^ (next_binary >> 1);
    end

endmodule
