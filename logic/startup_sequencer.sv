`timescale 1ns/1ps

// Runs the loop from power-up to lock on REF: bias start, precharge of VCTRL and C1 from
// VCAL with the modulator clear, band search, pump code from the band table, gain count
// with the modulator clear and N = 8, code trim, then the loop closes and the lock
// detector takes over. A band override skips only the binary search, so the gain count
// still runs in the forced band. A write of the integer part, a change of the band
// override or a loss of lock lasting two windows starts again from the precharge. No band
// in range, or no lock within 40 us of the start, ends in the failure state with cal_fail
// asserted.
module startup_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       recalibrate,
    input  logic       override_enable,
    input  logic [3:0] override_band,
    input  logic       duty_enable,
    input  logic       word_delivered,
    input  logic [9:0] div_edges,

    // band_search
    output logic       search_start,
    input  logic       search_done,
    input  logic       search_found,
    input  logic [3:0] search_band,
    input  logic [2:0] search_tap,
    input  logic [2:0] gain_tap,

    // pump_gain
    output logic       pump_clear,
    output logic       load_table,
    output logic       trim_start,
    output logic [9:0] count_difference,
    input  logic       pump_busy,

    // lock_detector
    output logic       lock_enable,
    input  logic       locked,
    input  logic       lost,

    // ratio_control
    output logic       clear_request,
    output logic       hold_eight_request,

    // analog controls
    output logic       bias_en,
    output logic       cal_en,
    output logic [1:0] precharge,
    output logic [2:0] cal_sel,
    output logic [3:0] band,
    output logic       dc_en,
    output logic       cal_fail
);

    localparam logic [6:0]  BIAS_CYCLES = 7'd50;
    localparam logic [6:0]  PRECHARGE_CYCLES = 7'd50;
    // The clear is released halfway through the precharge, so the modulator runs well
    // before the first search window.
    localparam logic [6:0]  CLEAR_RELEASE = 7'd25;
    localparam logic [6:0]  GAIN_SETTLE = 7'd64;
    localparam logic [6:0]  GAIN_COUNT = 7'd64;
    localparam logic [10:0] LOCK_LIMIT = 11'd2000;
    localparam logic [2:0]  MIDDLE_TAP = 3'd4;

    typedef enum logic [3:0] {
        BIAS_START, PRECHARGE, SEARCH, LOAD, GAIN_SETTLE_LOW, GAIN_COUNT_LOW,
        GAIN_SETTLE_HIGH, GAIN_COUNT_HIGH, TRIM, CLOSE, LOCKED, FAILED
    } state_t;

    state_t      state;
    logic [6:0]  timer;
    logic [10:0] elapsed;
    logic [9:0]  start_edges, low_count;
    logic        trim_wait;

    logic precharge_done, timed_out;

    assign precharge_done = state == PRECHARGE && timer == 7'd1 && word_delivered;
    assign timed_out      = elapsed == LOCK_LIMIT;

    // Pulses to the other modules, on the edge that changes state
    assign search_start = precharge_done;
    assign load_table   = state == SEARCH && search_done && search_found;
    assign trim_start   = state == TRIM && trim_wait;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state            <= BIAS_START;
            timer            <= BIAS_CYCLES;
            elapsed          <= '0;
            start_edges      <= '0;
            low_count        <= '0;
            count_difference <= '0;
            trim_wait        <= 1'b0;
        end else if (recalibrate && state != BIAS_START) begin
            state   <= PRECHARGE;
            timer   <= PRECHARGE_CYCLES;
            elapsed <= '0;
        end else begin
            if (state != LOCKED && state != FAILED && !timed_out)
                elapsed <= elapsed + 11'd1;
            if (timer != 7'd0 && !(state == PRECHARGE && timer == 7'd1))
                timer <= timer - 7'd1;

            if (timed_out && state != LOCKED && state != FAILED) begin
                state <= FAILED;
            end else begin
                case (state)
                    BIAS_START:
                        if (timer == 7'd1) begin
                            state <= PRECHARGE;
                            timer <= PRECHARGE_CYCLES;
                        end

                    PRECHARGE:
                        if (precharge_done)
                            state <= SEARCH;

                    SEARCH:
                        if (search_done && search_found)
                            state <= LOAD;
                        else if (search_done)
                            state <= FAILED;

                    LOAD: begin
                        state <= GAIN_SETTLE_LOW;
                        timer <= GAIN_SETTLE;
                    end

                    // Gain count at the taps either side of the expected lock voltage
                    GAIN_SETTLE_LOW:
                        if (timer == 7'd1) begin
                            state       <= GAIN_COUNT_LOW;
                            timer       <= GAIN_COUNT;
                            start_edges <= div_edges;
                        end

                    GAIN_COUNT_LOW:
                        if (timer == 7'd1) begin
                            state     <= GAIN_SETTLE_HIGH;
                            timer     <= GAIN_SETTLE;
                            low_count <= div_edges - start_edges;
                        end

                    GAIN_SETTLE_HIGH:
                        if (timer == 7'd1) begin
                            state       <= GAIN_COUNT_HIGH;
                            timer       <= GAIN_COUNT;
                            start_edges <= div_edges;
                        end

                    GAIN_COUNT_HIGH:
                        if (timer == 7'd1) begin
                            state            <= TRIM;
                            count_difference <= div_edges - start_edges - low_count;
                            trim_wait        <= 1'b1;
                        end

                    // trim_start goes out once the difference is registered, and pump_gain
                    // raises busy on the cycle after it.
                    TRIM: begin
                        trim_wait <= 1'b0;
                        if (!trim_wait && !pump_busy)
                            state <= CLOSE;
                    end

                    CLOSE:
                        if (locked)
                            state <= LOCKED;

                    LOCKED:
                        if (lost) begin
                            state   <= PRECHARGE;
                            timer   <= PRECHARGE_CYCLES;
                            elapsed <= '0;
                        end

                    FAILED: ;

                    default: state <= FAILED;
                endcase
            end
        end
    end

    // Controls by state
    always_comb begin
        bias_en            = 1'b1;
        cal_en             = 1'b0;
        clear_request      = 1'b0;
        hold_eight_request = 1'b0;
        pump_clear         = 1'b0;
        lock_enable        = 1'b0;
        dc_en              = 1'b0;
        cal_fail           = 1'b0;
        cal_sel            = MIDDLE_TAP;

        case (state)
            BIAS_START: begin
                clear_request = 1'b1;
                pump_clear    = 1'b1;
            end
            PRECHARGE: begin
                cal_en        = 1'b1;
                clear_request = timer > CLEAR_RELEASE;
                pump_clear    = 1'b1;
            end
            SEARCH: begin
                cal_en     = 1'b1;
                pump_clear = 1'b1;
                cal_sel    = search_tap;
            end
            LOAD: begin
                cal_en  = 1'b1;
                cal_sel = gain_tap;
            end
            GAIN_SETTLE_LOW, GAIN_COUNT_LOW: begin
                cal_en             = 1'b1;
                clear_request      = 1'b1;
                hold_eight_request = 1'b1;
                cal_sel            = gain_tap;
            end
            GAIN_SETTLE_HIGH, GAIN_COUNT_HIGH, TRIM: begin
                cal_en             = 1'b1;
                clear_request      = 1'b1;
                hold_eight_request = 1'b1;
                cal_sel            = gain_tap + 3'd2;
            end
            CLOSE:
                lock_enable = 1'b1;
            LOCKED: begin
                lock_enable = 1'b1;
                dc_en       = duty_enable;
            end
            FAILED: begin
                clear_request = 1'b1;
                pump_clear    = 1'b1;
                cal_fail      = 1'b1;
            end
            default: ;
        endcase

        precharge = {cal_en, cal_en};
        band      = override_enable ? override_band : search_band;
    end

endmodule
