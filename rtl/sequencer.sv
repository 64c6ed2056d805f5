// Start-up sequencer, band search, lock detection and restarts. After reset or a restart it holds
// the preset for 16 cycles, then searches the bands with vcntl still at the preset, settling each
// band for 8 cycles and classing the sampled pattern as short, in window or long. It then releases
// the preset, sets locked once the lock pattern has held for 32 cycles, and restarts when lock does
// not come, or does not come back, within 256 cycles, or when the watchdog reports a line fault.
// It also releases the duty loop once locked is set, and holds it on a flag, a loss of lock or a
// restart, so a short upset leaves the duty correction in place.
module sequencer (
    input  logic       clock,
    input  logic       reset_n,
    input  logic [8:1] q,
    input  logic       line_fault,
    input  logic       command_restart,
    input  logic       band_forced,
    input  logic       flag,
    input  logic       duty_disable,
    output logic       preset,
    output logic [1:0] band,
    output logic       released,
    output logic       locked,
    output logic       loss_of_lock,
    output logic       search_failed,
    output logic [2:0] state,
    output logic       duty_release,
    output logic       duty_zero
);

    localparam logic [2:0] PRESET = 3'd0;
    localparam logic [2:0] SEARCH = 3'd1;
    localparam logic [2:0] ACQUIRE = 3'd2;
    localparam logic [2:0] LOCKED = 3'd3;
    localparam logic [2:0] LOST = 3'd4;
    localparam logic [2:0] FAILED = 3'd5;

    localparam logic [1:0] UNDECIDED = 2'd0;
    localparam logic [1:0] SLOWER = 2'd1;
    localparam logic [1:0] FASTER = 2'd2;

    localparam int PRESET_CYCLES = 16;
    localparam int SETTLE_CYCLES = 8;
    localparam int LOCK_CYCLES = 32;
    localparam int AWAY_CYCLES = 4;
    localparam int TIMEOUT_CYCLES = 256;
    localparam int MAXIMUM_RESTARTS = 3;
    localparam logic [1:0] FIRST_BAND = 2'd1;

    logic [7:0] timer;
    logic [5:0] lock_run;
    logic [2:0] away;
    logic [1:0] restarts;
    logic [1:0] direction;
    logic       lock_pattern;
    logic       short_class;
    logic       long_class;
    logic       timed_out;
    logic       waiting;
    logic       lock_held;
    logic       attempt_failed;
    logic       losing;
    logic       duty_hold;

    // Decode of the sampled pattern
    assign lock_pattern = (q[4:1] == 4'b0000) && (q[8:5] == 4'b1111);
    assign short_class = (q[5:1] == 5'b00000);
    assign long_class = |q[4:1];

    assign waiting = (state == ACQUIRE) || (state == LOST);
    assign timed_out = waiting && (timer == 8'(TIMEOUT_CYCLES - 1));
    assign released = waiting || (state == LOCKED);
    assign lock_held = lock_pattern && (lock_run == 6'(LOCK_CYCLES - 1));
    assign attempt_failed = timed_out || (line_fault && state != FAILED);
    assign losing = (state == LOCKED) && !lock_pattern && (away == 3'(AWAY_CYCLES - 1));

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            state <= PRESET;
            preset <= 1'b1;
            band <= FIRST_BAND;
            direction <= UNDECIDED;
            timer <= 8'd0;
            lock_run <= 6'd0;
            away <= 3'd0;
            restarts <= 2'd0;
            locked <= 1'b0;
            loss_of_lock <= 1'b0;
            search_failed <= 1'b0;
        end else if (command_restart) begin
            state <= PRESET;
            preset <= 1'b1;
            band <= FIRST_BAND;
            direction <= UNDECIDED;
            timer <= 8'd0;
            restarts <= 2'd0;
            locked <= 1'b0;
            loss_of_lock <= 1'b0;
            search_failed <= 1'b0;
        end else if (attempt_failed) begin
            // Failed attempt
            locked <= 1'b0;
            timer <= 8'd0;
            if (restarts == 2'(MAXIMUM_RESTARTS)) begin
                state <= FAILED;
                search_failed <= 1'b1;
            end else begin
                state <= PRESET;
                preset <= 1'b1;
                band <= FIRST_BAND;
                direction <= UNDECIDED;
                restarts <= restarts + 2'd1;
            end
        end else begin
            timer <= timer + 8'd1;
            lock_run <= !lock_pattern ? 6'd0 : (lock_held ? lock_run : lock_run + 6'd1);
            away <= lock_pattern ? 3'd0 : away + 3'd1;

            case (state)
                // A band forced by the register leaves the search nothing to choose
                PRESET: begin
                    if (timer == 8'(PRESET_CYCLES - 1)) begin
                        timer <= 8'd0;
                        lock_run <= 6'd0;
                        if (band_forced) begin
                            state <= ACQUIRE;
                            preset <= 1'b0;
                        end else begin
                            state <= SEARCH;
                        end
                    end
                end

                SEARCH: begin
                    if (band_forced) begin
                        state <= ACQUIRE;
                        preset <= 1'b0;
                        timer <= 8'd0;
                        lock_run <= 6'd0;
                    end else if (timer == 8'(SETTLE_CYCLES - 1)) begin
                        timer <= 8'd0;
                        lock_run <= 6'd0;
                        if (short_class) begin
                            if (band == 2'd3) begin
                                search_failed <= 1'b1;
                                state <= ACQUIRE;
                                preset <= 1'b0;
                            end else if (direction == FASTER) begin
                                // back to the slower of the two bands that straddle the window
                                band <= band + 2'd1;
                                state <= ACQUIRE;
                                preset <= 1'b0;
                            end else begin
                                band <= band + 2'd1;
                                direction <= SLOWER;
                            end
                        end else if (long_class) begin
                            if (band == 2'd0) begin
                                search_failed <= 1'b1;
                                state <= ACQUIRE;
                                preset <= 1'b0;
                            end else if (direction == SLOWER) begin
                                state <= ACQUIRE;
                                preset <= 1'b0;
                            end else begin
                                band <= band - 2'd1;
                                direction <= FASTER;
                            end
                        end else begin
                            state <= ACQUIRE;
                            preset <= 1'b0;
                        end
                    end
                end

                ACQUIRE, LOST: begin
                    if (lock_held) begin
                        state <= LOCKED;
                        locked <= 1'b1;
                        restarts <= 2'd0;
                        away <= 3'd0;
                    end
                end

                LOCKED: begin
                    if (losing) begin
                        state <= LOST;
                        locked <= 1'b0;
                        loss_of_lock <= 1'b1;
                        timer <= 8'd0;
                        lock_run <= 6'd0;
                    end
                end

                default: begin
                end
            endcase
        end
    end

    // Duty loop controls
    // flag and duty_disable are the values taken on this edge, so duty_release is low in every
    // cycle in which the status reports a flag or the register holds duty_disable. After a hold,
    // the release waits for 32 cycles of the lock pattern again, as at the first lock.
    assign duty_hold = flag || duty_disable || command_restart || attempt_failed || losing;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            duty_release <= 1'b0;
            duty_zero <= 1'b1;
        end else if (duty_hold) begin
            duty_release <= 1'b0;
            duty_zero <= duty_zero || duty_disable;
        end else if (locked && lock_held) begin
            duty_release <= 1'b1;
            duty_zero <= 1'b0;
        end
    end

endmodule
