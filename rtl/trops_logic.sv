// ------------------------------------------------------------------------------
// trops_logic.sv  control, lap counter and Johnson decoder
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module trops_logic (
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
    // Frame timing, in clock cycles
    // ------------------------------------------------------------------------
    localparam int CLEAR_CYCLES   = 2;
    localparam int SETTLE_CYCLES  = 2;
    localparam int DEAD_CYCLES    = 4;
    localparam int TIMEOUT_CYCLES = 40;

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
    logic [5:0] cycles;
    logic [2:0] unchanged;
    logic       pulse_seen;
    logic       pulse_dead;

    assign pulse_dead = pulse_seen && unchanged == 3'(DEAD_CYCLES - 1)
                        && gray_sync == gray_last;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            ending     <= END_NORMAL;
            cycles     <= 6'd0;
            unchanged  <= 3'd0;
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
                        cycles <= 6'd0;
                        clear  <= 1'b1;
                        valid  <= 1'b0;
                        ovf    <= 1'b0;
                        code   <= 9'd0;
                    end
                end

                CLEAR: begin
                    cycles <= cycles + 6'd1;
                    if (cycles == 6'(CLEAR_CYCLES - 1)) begin
                        state      <= ARMED;
                        cycles     <= 6'd0;
                        unchanged  <= 3'd0;
                        pulse_seen <= 1'b0;
                        clear      <= 1'b0;
                        arm        <= 1'b1;
                        ready      <= 1'b1;
                    end
                end

                ARMED: begin
                    cycles <= cycles + 6'd1;

                    if (busy_sync) begin
                        pulse_seen <= 1'b1;
                    end

                    if (!pulse_seen || gray_sync != gray_last) begin
                        unchanged <= 3'd0;
                    end else begin
                        unchanged <= unchanged + 3'd1;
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

                    if (ovr_sync || full_sync || pulse_dead
                        || cycles == 6'(TIMEOUT_CYCLES - 1)) begin
                        state  <= SETTLE;
                        cycles <= 6'd0;
                        arm    <= 1'b0;
                        ready  <= 1'b0;
                    end
                end

                SETTLE: begin
                    cycles <= cycles + 6'd1;
                    if (cycles == 6'(SETTLE_CYCLES - 1)) begin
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
