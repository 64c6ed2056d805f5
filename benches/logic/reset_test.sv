// Reset test: every output of the logic must be 0 or 1 from the moment reset is asserted
`timescale 1ps / 1ps

module reset_test;

    localparam int PERIOD = 2500;
    localparam int CYCLES = 400;
    localparam int WIDTH = 25;

    logic       ref_clk = 1'b0;
    logic       reset_n = 1'b1;
    logic       phase0_clock = 1'b0;
    logic       phase9_clock = 1'b0;
    logic [9:1] q = 9'b011110000;
    logic       over = 1'b0;
    logic       under = 1'b0;
    logic       write_enable = 1'b0;
    logic [5:0] write_data = 6'd0;
    logic [1:0] band;
    logic       preset;
    logic       override_enable;
    logic       duty_release;
    logic       duty_zero;
    logic [5:0] control;
    logic [10:0] status;

    logic [WIDTH-1:0] outputs;
    logic [WIDTH-1:0] unknown = '0;
    logic             clocks_on = 1'b0;
    int               checks = 0;
    int               count;

    shudlx_logic dut (.*);

    assign outputs = {band, preset, override_enable, duty_release, duty_zero, control, status};

    // Clocks, phase 0 a fifth of a period after ref_clk and phase 9 with it
    always #(PERIOD / 2) if (clocks_on) ref_clk = !ref_clk;

    always @(posedge ref_clk) begin
        #(PERIOD / 5);
        phase0_clock = 1'b1;
        phase9_clock = 1'b1;
        #(PERIOD / 2);
        phase0_clock = 1'b0;
        phase9_clock = 1'b0;
    end

    task automatic check_outputs();
        for (int i = 0; i < WIDTH; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown[i] = 1'b1;
        checks++;
    endtask

    initial begin
        // reset with no clock
        #1000;
        reset_n = 1'b0;
        #100;
        check_outputs();

        // clocks on, then release
        clocks_on = 1'b1;
        repeat (4) @(negedge ref_clk) check_outputs();
        @(negedge ref_clk) reset_n = 1'b1;

        repeat (CYCLES) begin
            @(negedge ref_clk);
            check_outputs();
        end

        // a write and a second reset in mid-run
        @(negedge ref_clk) begin
            write_enable = 1'b1;
            write_data = 6'b100111;
        end
        @(negedge ref_clk) write_enable = 1'b0;
        repeat (40) @(negedge ref_clk) check_outputs();
        reset_n = 1'b0;
        #100;
        check_outputs();
        @(negedge ref_clk) reset_n = 1'b1;
        repeat (40) @(negedge ref_clk) check_outputs();

        count = 0;
        for (int i = 0; i < WIDTH; i++)
            if (unknown[i]) begin
                $display("unknown output bit %0d", i);
                count++;
            end
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
