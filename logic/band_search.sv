`timescale 1ns/1ps

// Picks the oscillator band by binary search on the DIV count over 32 REF cycles, with
// VCAL at the middle tap and the modulator at the requested word. A band bit is kept while
// the trial band still runs fast (more than 32 DIV edges), most significant bit first. The
// chosen band is then checked at the window end towards the target, and its neighbour
// when the target lies beyond that end; only a target outside both is rejected. The counts
// at the middle and the end place the lock voltage, and the gain-count tap pair is centred
// on it. Under a band override only the forced band is counted, at the middle and the end,
// and a target beyond that end leaves the pair at taps 3 and 5 instead of a rejection.
module band_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       override_enable,
    input  logic [3:0] override_band,
    input  logic [9:0] div_edges,
    output logic [3:0] band,
    output logic [2:0] tap,
    output logic [2:0] gain_tap,
    output logic       done,
    output logic       found
);

    localparam logic [2:0] MIDDLE_TAP = 3'd4;
    localparam logic [2:0] BOTTOM_TAP = 3'd0;
    localparam logic [2:0] TOP_TAP = 3'd7;
    localparam logic [7:0] TARGET = 8'd32;
    localparam logic [6:0] COUNT_CYCLES = 7'd32;
    localparam logic [6:0] BAND_SETTLE = 7'd8;
    localparam logic [6:0] TAP_SETTLE = 7'd64;

    typedef enum logic [3:0] {
        IDLE, SETTLE, COUNT, TRIAL, MIDDLE, END_CHECK, NEIGHBOUR, FINISH
    } state_t;

    // What the running measurement is for
    typedef enum logic [1:0] {
        FOR_TRIAL, FOR_MIDDLE, FOR_END, FOR_NEIGHBOUR
    } purpose_t;

    state_t     state;
    purpose_t   purpose;
    logic [6:0] timer;
    logic [9:0] start_edges;
    logic [7:0] measured, middle_count;
    logic [3:0] result;
    logic [1:0] bit_index;
    logic       forced;

    logic [9:0] difference;
    logic [7:0] window_count;
    logic [9:0] above_down, span_down, above_up, span_up;
    logic [2:0] quarters_down, thirds_up;

    assign difference   = div_edges - start_edges;
    assign window_count = (difference > 10'd255) ? 8'd255 : difference[7:0];

    // Lock tap between the middle and the end, by comparison instead of division
    assign above_down = {2'b00, middle_count} - {2'b00, TARGET};
    assign span_down  = {2'b00, middle_count} - {2'b00, measured};
    assign above_up   = {2'b00, TARGET} - {2'b00, middle_count};
    assign span_up    = {2'b00, measured} - {2'b00, middle_count};

    always_comb begin
        quarters_down = '0;
        thirds_up     = '0;
        for (int j = 0; j < 4; j++)
            if (13'(above_down) * 13'd8 > 13'(span_down) * 13'(2 * j + 1))
                quarters_down = quarters_down + 3'd1;
        for (int j = 0; j < 3; j++)
            if (13'(above_up) * 13'd6 > 13'(span_up) * 13'(2 * j + 1))
                thirds_up = thirds_up + 3'd1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            purpose      <= FOR_TRIAL;
            timer        <= '0;
            start_edges  <= '0;
            measured     <= '0;
            middle_count <= '0;
            result       <= '0;
            bit_index    <= '0;
            forced       <= 1'b0;
            band         <= 4'd8;
            tap          <= MIDDLE_TAP;
            gain_tap     <= 3'd3;
            done         <= 1'b0;
            found        <= 1'b0;
        end else if (start) begin
            state     <= SETTLE;
            purpose   <= purpose_t'(override_enable ? FOR_MIDDLE : FOR_TRIAL);
            timer     <= BAND_SETTLE;
            result    <= '0;
            bit_index <= 2'd3;
            forced    <= override_enable;
            band      <= override_enable ? override_band : 4'd8;
            tap       <= MIDDLE_TAP;
            done      <= 1'b0;
            found     <= 1'b0;
        end else begin
            case (state)
                IDLE: ;

                // Measurement: settle, then count DIV edges over 32 REF cycles
                SETTLE: begin
                    if (timer == 7'd1) begin
                        state       <= COUNT;
                        timer       <= COUNT_CYCLES;
                        start_edges <= div_edges;
                    end else begin
                        timer <= timer - 7'd1;
                    end
                end

                COUNT: begin
                    if (timer == 7'd1) begin
                        measured <= window_count;
                        case (purpose)
                            FOR_TRIAL:     state <= TRIAL;
                            FOR_MIDDLE:    state <= MIDDLE;
                            FOR_END:       state <= END_CHECK;
                            FOR_NEIGHBOUR: state <= NEIGHBOUR;
                        endcase
                    end
                    timer <= timer - 7'd1;
                end

                // Binary search at the middle tap
                TRIAL: begin
                    if (measured > TARGET)
                        result <= band;
                    if (bit_index != 2'd0) begin
                        bit_index <= bit_index - 2'd1;
                        band      <= (measured > TARGET ? band : result) | (4'd1 << (bit_index - 2'd1));
                        state     <= SETTLE;
                        timer     <= BAND_SETTLE;
                    end else if (measured > TARGET) begin
                        middle_count <= measured;
                        state        <= MIDDLE;
                    end else begin
                        band    <= result;
                        purpose <= FOR_MIDDLE;
                        state   <= SETTLE;
                        timer   <= BAND_SETTLE;
                    end
                end

                // Chosen band at the middle tap: go to the end towards the target
                MIDDLE: begin
                    if (purpose == FOR_MIDDLE)
                        middle_count <= measured;
                    if (purpose == FOR_MIDDLE ? measured == TARGET : middle_count == TARGET) begin
                        gain_tap <= 3'd3;
                        found    <= 1'b1;
                        state    <= FINISH;
                    end else begin
                        tap     <= (purpose == FOR_MIDDLE ? measured > TARGET : middle_count > TARGET)
                                   ? BOTTOM_TAP : TOP_TAP;
                        purpose <= FOR_END;
                        state   <= SETTLE;
                        timer   <= TAP_SETTLE;
                    end
                end

                // Window end of the chosen band
                END_CHECK: begin
                    if (tap == BOTTOM_TAP && measured <= TARGET) begin
                        gain_tap <= (quarters_down >= 3'd3) ? 3'd0 : 3'd3 - quarters_down;
                        found    <= 1'b1;
                        state    <= FINISH;
                    end else if (tap == TOP_TAP && measured >= TARGET) begin
                        gain_tap <= (thirds_up >= 3'd2) ? 3'd5 : 3'd3 + thirds_up;
                        found    <= 1'b1;
                        state    <= FINISH;
                    end else if (forced) begin
                        gain_tap <= 3'd3;
                        found    <= 1'b1;
                        state    <= FINISH;
                    end else if ((tap == BOTTOM_TAP && band == 4'd15) || (tap == TOP_TAP && band == 4'd0)) begin
                        state <= FINISH;
                    end else begin
                        // The neighbour reaches the target from its other end.
                        band    <= (tap == BOTTOM_TAP) ? band + 4'd1 : band - 4'd1;
                        tap     <= (tap == BOTTOM_TAP) ? TOP_TAP : BOTTOM_TAP;
                        purpose <= FOR_NEIGHBOUR;
                        state   <= SETTLE;
                        timer   <= TAP_SETTLE;
                    end
                end

                NEIGHBOUR: begin
                    if ((tap == TOP_TAP && measured >= TARGET) || (tap == BOTTOM_TAP && measured <= TARGET)) begin
                        gain_tap <= (tap == TOP_TAP) ? 3'd4 : 3'd2;
                        found    <= 1'b1;
                    end
                    state <= FINISH;
                end

                FINISH: begin
                    done  <= 1'b1;
                    state <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
