// Control logic of shudlx, clocked by ref_clk from the reference buffer. It samples q and the flags
// of the analog decode, runs the sequencer and the phase watchdog, and holds the control register
// and the status bus. The band goes to the line and the pump, override_enable to the decode, the
// preset to the loop filter and the decode, and duty_release and duty_zero to the duty pump. Reset
// asserts the preset and duty_zero at once, without a clock.
module shudlx_logic (
    input  logic        ref_clk,
    input  logic        reset_n,
    input  logic        phase0_clock,
    input  logic        phase9_clock,
    input  logic [9:1]  q,
    input  logic        over,
    input  logic        under,
    input  logic        write_enable,
    input  logic [5:0]  write_data,
    output logic [1:0]  band,
    output logic        preset,
    output logic        override_enable,
    output logic        duty_release,
    output logic        duty_zero,
    output logic [5:0]  control,
    output logic [10:0] status
);

    logic       reset_sync_n;
    logic [8:1] q_sample;
    logic       over_sample;
    logic       under_sample;
    logic       override_disable;
    logic       band_override_enable;
    logic [1:0] band_override;
    logic       command_restart;
    logic       duty_disable;
    logic       duty_disable_next;
    logic       line_fault;
    logic       released;
    logic [1:0] search_band;
    logic       locked;
    logic       loss_of_lock;
    logic       search_failed;
    logic [2:0] state;

    reset_synchronizer reset_sync (
        .clock       (ref_clk),
        .reset_n     (reset_n),
        .reset_sync_n(reset_sync_n)
    );

    // Decode outputs, stable for most of a cycle after the phase 0 edge. q9 is not decoded.
    always_ff @(posedge ref_clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            q_sample <= 8'd0;
            over_sample <= 1'b0;
            under_sample <= 1'b0;
        end else begin
            q_sample <= q[8:1];
            over_sample <= over;
            under_sample <= under;
        end
    end

    // Control register
    assign command_restart = write_enable && (write_data[4] || (write_data[0] != override_disable));
    assign duty_disable_next = write_enable ? write_data[5] : duty_disable;

    always_ff @(posedge ref_clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            override_disable <= 1'b0;
            band_override_enable <= 1'b0;
            band_override <= 2'd0;
            duty_disable <= 1'b0;
        end else if (write_enable) begin
            override_disable <= write_data[0];
            band_override_enable <= write_data[1];
            band_override <= write_data[3:2];
            duty_disable <= write_data[5];
        end
    end

    sequencer sequencer (
        .clock          (ref_clk),
        .reset_n        (reset_sync_n),
        .q              (q_sample),
        .line_fault     (line_fault),
        .command_restart(command_restart),
        .band_forced    (band_override_enable),
        .flag           (over || under),
        .duty_disable   (duty_disable_next),
        .preset         (preset),
        .band           (search_band),
        .released       (released),
        .locked         (locked),
        .loss_of_lock   (loss_of_lock),
        .search_failed  (search_failed),
        .state          (state),
        .duty_release   (duty_release),
        .duty_zero      (duty_zero)
    );

    watchdog watchdog (
        .clock        (ref_clk),
        .reset_n      (reset_sync_n),
        .phase_reset_n(reset_n),
        .phase0_clock (phase0_clock),
        .phase9_clock (phase9_clock),
        .enable       (released && !over_sample && !under_sample),
        .line_fault   (line_fault)
    );

    // Outputs
    assign override_enable = !override_disable;
    assign band = band_override_enable ? band_override : search_band;
    assign control = {duty_disable, 1'b0, band_override, band_override_enable, override_disable};
    assign status = {duty_release, state, under_sample, over_sample, band, search_failed,
                     loss_of_lock, locked};

endmodule
