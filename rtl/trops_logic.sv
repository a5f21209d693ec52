// ------------------------------------------------------------------------------
// trops_logic.sv  control, lap counter and Johnson decoder
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module trops_logic #(
    parameter int CLOCK_PS    = 5000,
    parameter int CLEAR_NS    = 10,
    parameter int DEAD_NS     = 35,
    parameter int SETTLE_NS   = 10,
    parameter int NO_PULSE_NS = 100,
    parameter int TIMEOUT_NS  = 760,
    parameter int LOOP_MAX_NS = 30,
    parameter int CONVERT_NS  = 600,
    parameter int FRAME_NS    = 1000
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       busy,
    input  logic       ovr,
    input  logic [8:1] q,
    output logic       arm,
    output logic       clear,
    output logic       ready,
    output logic       done,
    output logic       valid,
    output logic       ovf,
    output logic [8:0] code
);

    // ------------------------------------------------------------------------
    // Frame timing
    // ------------------------------------------------------------------------
    // Every window is given in time and rounded up to whole clock cycles.
    localparam int CLEAR_CYCLES    = (CLEAR_NS * 1000 + CLOCK_PS - 1) / CLOCK_PS;
    localparam int DEAD_CYCLES     = (DEAD_NS * 1000 + CLOCK_PS - 1) / CLOCK_PS;
    localparam int SETTLE_CYCLES   = (SETTLE_NS * 1000 + CLOCK_PS - 1) / CLOCK_PS;
    localparam int NO_PULSE_CYCLES = (NO_PULSE_NS * 1000 + CLOCK_PS - 1) / CLOCK_PS;
    localparam int TIMEOUT_CYCLES  = (TIMEOUT_NS * 1000 + CLOCK_PS - 1) / CLOCK_PS;
    localparam int LOOP_CYCLES     = (LOOP_MAX_NS * 1000 + CLOCK_PS - 1) / CLOCK_PS;
    localparam int CONVERT_CYCLES  = (CONVERT_NS * 1000 + CLOCK_PS - 1) / CLOCK_PS;

    localparam int CYCLE_MAX = TIMEOUT_CYCLES > CLEAR_CYCLES && TIMEOUT_CYCLES > SETTLE_CYCLES
                               ? TIMEOUT_CYCLES
                               : (CLEAR_CYCLES > SETTLE_CYCLES ? CLEAR_CYCLES : SETTLE_CYCLES);
    localparam int CYCLE_BITS     = $clog2(CYCLE_MAX + 1);
    localparam int UNCHANGED_BITS = $clog2(DEAD_CYCLES + 1);

    // ------------------------------------------------------------------------
    // Elaboration checks
    // ------------------------------------------------------------------------
    // A lap can leave the lap pair unchanged for its own length plus the
    // sample that lands just before the change, so the dead window must be
    // at least one cycle longer than the slowest loop.
    if (CLOCK_PS < 1 || CLEAR_NS < 1 || DEAD_NS < 1 || SETTLE_NS < 1
        || NO_PULSE_NS < 1 || TIMEOUT_NS < 1 || LOOP_MAX_NS < 1 || CONVERT_NS < 1)
    begin : bad_window
        $error("trops_logic: clock period and every window must be positive");
    end
    if (DEAD_CYCLES < LOOP_CYCLES + 1) begin : short_dead_window
        $error("trops_logic: DEAD_NS must exceed LOOP_MAX_NS by at least one clock cycle");
    end
    if (TIMEOUT_CYCLES < NO_PULSE_CYCLES + CONVERT_CYCLES + DEAD_CYCLES + 3) begin : short_timeout
        $error("trops_logic: TIMEOUT_NS must cover NO_PULSE_NS, CONVERT_NS, DEAD_NS and the synchroniser");
    end
    if ((CLEAR_CYCLES + TIMEOUT_CYCLES + SETTLE_CYCLES + 2) * CLOCK_PS > FRAME_NS * 1000)
    begin : long_frame
        $error("trops_logic: clear, time-out and settle do not fit in FRAME_NS");
    end
    if (CYCLE_MAX >= 2 ** CYCLE_BITS || DEAD_CYCLES >= 2 ** UNCHANGED_BITS)
    begin : narrow_counter
        $error("trops_logic: a cycle count does not fit its counter");
    end

    typedef enum logic [1:0] {
        IDLE   = 2'd0,
        CLEAR  = 2'd1,
        ARMED  = 2'd2,
        SETTLE = 2'd3
    } state_t;

    typedef enum logic [1:0] {
        END_NORMAL  = 2'd0,
        END_NOPULSE = 2'd1,
        END_OVER    = 2'd2
    } ending_t;

    // ------------------------------------------------------------------------
    // Lap counter, clocked by falling q[8]
    // ------------------------------------------------------------------------
    // The counter is cleared asynchronously by the registered clear output.
    // Its two low bits are Gray coded because clk samples them while the
    // pulse is still running. It stops at 31 and sets lap_full instead of
    // wrapping.
    logic       lap_reset_n;
    logic [1:0] lap_gray;
    logic [2:0] lap_upper;
    logic       lap_full;

    assign lap_reset_n = rst_n & ~clear;

    always_ff @(negedge q[8] or negedge lap_reset_n) begin
        if (!lap_reset_n) begin
            lap_gray  <= 2'b00;
            lap_upper <= 3'd0;
            lap_full  <= 1'b0;
        end else if (!lap_full) begin
            case (lap_gray)
                2'b00: lap_gray <= 2'b01;
                2'b01: lap_gray <= 2'b11;
                2'b11: lap_gray <= 2'b10;
                default: begin
                    if (lap_upper == 3'd7) begin
                        lap_full <= 1'b1;
                    end else begin
                        lap_gray  <= 2'b00;
                        lap_upper <= lap_upper + 3'd1;
                    end
                end
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Synchronisers
    // ------------------------------------------------------------------------
    logic       busy_meta, busy_sync;
    logic       ovr_meta, ovr_sync;
    logic       full_meta, full_sync;
    logic [1:0] gray_meta, gray_sync, gray_last;
    logic [8:1] q_meta, q_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy_meta <= 1'b0;
            busy_sync <= 1'b0;
            ovr_meta  <= 1'b0;
            ovr_sync  <= 1'b0;
            full_meta <= 1'b0;
            full_sync <= 1'b0;
            gray_meta <= 2'b00;
            gray_sync <= 2'b00;
            gray_last <= 2'b00;
            q_meta    <= 8'd0;
            q_sync    <= 8'd0;
        end else begin
            busy_meta <= busy;
            busy_sync <= busy_meta;
            ovr_meta  <= ovr;
            ovr_sync  <= ovr_meta;
            full_meta <= lap_full;
            full_sync <= full_meta;
            gray_meta <= lap_gray;
            gray_sync <= gray_meta;
            gray_last <= gray_sync;
            q_meta    <= q;
            q_sync    <= q_meta;
        end
    end

    // ------------------------------------------------------------------------
    // Johnson decoder
    // ------------------------------------------------------------------------
    logic [3:0] ones;
    logic [3:0] fine;
    logic [4:0] laps;

    assign ones = 4'($countones(q_sync));
    assign fine = q_sync[8] ? 4'd0 - ones : ones;

    // The upper lap bits are read without a synchroniser. The pulse has been
    // dead for several cycles by then, so the counter is static.
    always_comb begin
        case (lap_gray)
            2'b00:   laps = {lap_upper, 2'd0};
            2'b01:   laps = {lap_upper, 2'd1};
            2'b11:   laps = {lap_upper, 2'd2};
            default: laps = {lap_upper, 2'd3};
        endcase
    end

    // ------------------------------------------------------------------------
    // Control
    // ------------------------------------------------------------------------
    state_t  state;
    ending_t ending;
    logic [CYCLE_BITS-1:0]     cycles;
    logic [UNCHANGED_BITS-1:0] unchanged;
    logic                      pulse_seen;
    logic                      pulse_dead;
    logic                      no_pulse;

    assign pulse_dead = pulse_seen && unchanged == UNCHANGED_BITS'(DEAD_CYCLES - 1)
                        && gray_sync == gray_last;
    assign no_pulse   = !pulse_seen && !busy_sync
                        && cycles == CYCLE_BITS'(NO_PULSE_CYCLES - 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            ending     <= END_NORMAL;
            cycles     <= '0;
            unchanged  <= '0;
            pulse_seen <= 1'b0;
            arm        <= 1'b0;
            clear      <= 1'b0;
            ready      <= 1'b0;
            done       <= 1'b0;
            valid      <= 1'b0;
            ovf        <= 1'b0;
            code       <= 9'd0;
        end else begin
            done <= 1'b0;

            case (state)
                IDLE: begin
                    if (start) begin
                        state  <= CLEAR;
                        cycles <= '0;
                        clear  <= 1'b1;
                        valid  <= 1'b0;
                        ovf    <= 1'b0;
                        code   <= 9'd0;
                    end
                end

                CLEAR: begin
                    cycles <= cycles + CYCLE_BITS'(1);
                    if (cycles == CYCLE_BITS'(CLEAR_CYCLES - 1)) begin
                        state      <= ARMED;
                        cycles     <= '0;
                        unchanged  <= '0;
                        pulse_seen <= 1'b0;
                        clear      <= 1'b0;
                        arm        <= 1'b1;
                        ready      <= 1'b1;
                    end
                end

                ARMED: begin
                    cycles <= cycles + CYCLE_BITS'(1);

                    if (busy_sync) begin
                        pulse_seen <= 1'b1;
                    end

                    if (!pulse_seen || gray_sync != gray_last) begin
                        unchanged <= '0;
                    end else begin
                        unchanged <= unchanged + UNCHANGED_BITS'(1);
                    end

                    if (ovr_sync || full_sync) begin
                        ending <= END_OVER;
                    end else if (pulse_dead) begin
                        ending <= END_NORMAL;
                    end else if (!pulse_seen) begin
                        ending <= END_NOPULSE;
                    end else begin
                        ending <= END_OVER;
                    end

                    if (ovr_sync || full_sync || pulse_dead || no_pulse
                        || cycles == CYCLE_BITS'(TIMEOUT_CYCLES - 1)) begin
                        state  <= SETTLE;
                        cycles <= '0;
                        arm    <= 1'b0;
                        ready  <= 1'b0;
                    end
                end

                SETTLE: begin
                    cycles <= cycles + CYCLE_BITS'(1);
                    if (cycles == CYCLE_BITS'(SETTLE_CYCLES - 1)) begin
                        state <= IDLE;
                        done  <= 1'b1;
                        if (ending == END_NORMAL && !lap_full) begin
                            valid <= 1'b1;
                            code  <= {laps, fine};
                        end
                        if (ending == END_OVER || lap_full) begin
                            ovf <= 1'b1;
                        end
                    end
                end
            endcase
        end
    end

endmodule
