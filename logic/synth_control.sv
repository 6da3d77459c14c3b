`timescale 1ns/1ps

// Control logic of the synthesiser. Everything runs on REF except the modulator, the N hold
// and the DIV edge counter, which run on DIV; the division word crosses between them through
// a request-acknowledge handshake. The duty-trim counter runs on CMP_CLK, which is REF
// divided by four and high for one REF period in four, and drives the trim driver's legs
// directly: trim[3:0] are the fine bits and trim[10:4] the coarse thermometer lines 1 to 7,
// each low from its coarse code up.
module synth_control (
    input  logic        ref_clk,
    input  logic        div_clk,
    input  logic        rst_n,
    input  logic        cfg_we,
    input  logic [1:0]  cfg_addr,
    input  logic [19:0] cfg_data,
    input  logic        duty_hi,
    output logic [4:0]  n,
    output logic [6:0]  code,
    output logic        offset_en,
    output logic [1:0]  offset_scale,
    output logic [1:0]  precharge,
    output logic        bias_en,
    output logic        cal_en,
    output logic [2:0]  cal_sel,
    output logic [3:0]  band,
    output logic [10:0] trim,
    output logic        cmp_clk,
    output logic        dc_en,
    output logic        duty_settled,
    output logic        locked,
    output logic        cal_fail
);

    localparam logic [24:0] RESET_WORD = {5'd20, 20'd0};

    logic [1:0]  ref_reset_sync, div_reset_sync, compare_phase;
    logic        ref_rst_n, div_rst_n, compare_rst_n;
    logic [19:0] fraction, fraction_div;
    logic [4:0]  integer_part, integer_div;
    logic        override_enable, duty_enable, offset_enable;
    logic [3:0]  override_band;
    logic        word_written, recalibrate, word_delivered;
    logic [9:0]  div_edges, count_difference;
    logic        search_start, search_done, search_found;
    logic [3:0]  search_band;
    logic [2:0]  search_tap, gain_tap;
    logic        pump_clear, load_table, trim_start, pump_busy;
    logic        lock_enable, lost;
    logic        clear_request, hold_eight_request;
    logic [6:0]  trim_code;
    logic [7:1]  trim_therm_n;

    // Reset release, synchronised to each clock
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            ref_reset_sync <= '0;
        else
            ref_reset_sync <= {ref_reset_sync[0], 1'b1};
    end
    assign ref_rst_n = ref_reset_sync[1];

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n)
            div_reset_sync <= '0;
        else
            div_reset_sync <= {div_reset_sync[0], 1'b1};
    end
    assign div_rst_n = div_reset_sync[1];

    // The comparator clock's domain leaves reset one REF period after the REF domain, on a net of its
    // own. CMP_CLK stays low until two REF edges after that, so the delay that hold repair adds for this
    // net's removal checks against CMP_CLK stays off the REF domain's half-period recovery paths.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            compare_rst_n <= 1'b0;
        else
            compare_rst_n <= ref_rst_n;
    end

    // Comparator clock
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            compare_phase <= '0;
            cmp_clk       <= 1'b0;
        end else begin
            compare_phase <= compare_phase + 2'd1;
            cmp_clk       <= compare_phase == 2'd2;
        end
    end

    control_registers registers (
        .clk(ref_clk),
        .rst_n(ref_rst_n),
        .write_enable(cfg_we),
        .address(cfg_addr),
        .data(cfg_data),
        .fraction(fraction),
        .integer_part(integer_part),
        .override_enable(override_enable),
        .override_band(override_band),
        .duty_enable(duty_enable),
        .offset_enable(offset_enable),
        .word_written(word_written),
        .recalibrate(recalibrate)
    );

    word_handshake #(.WIDTH(25), .RESET_WORD(RESET_WORD)) handshake (
        .ref_clk(ref_clk),
        .div_clk(div_clk),
        .ref_rst_n(ref_rst_n),
        .div_rst_n(div_rst_n),
        .word_ref({integer_part, fraction}),
        .send(word_written),
        .word_div({integer_div, fraction_div}),
        .delivered(word_delivered)
    );

    div_edge_counter edge_counter (
        .ref_clk(ref_clk),
        .div_clk(div_clk),
        .ref_rst_n(ref_rst_n),
        .div_rst_n(div_rst_n),
        .read_on_fall(!offset_enable),
        .count(div_edges)
    );

    band_search search (
        .clk(ref_clk),
        .rst_n(ref_rst_n),
        .start(search_start),
        .override_enable(override_enable),
        .override_band(override_band),
        .div_edges(div_edges),
        .band(search_band),
        .tap(search_tap),
        .gain_tap(gain_tap),
        .done(search_done),
        .found(search_found)
    );

    pump_gain gain (
        .clk(ref_clk),
        .rst_n(ref_rst_n),
        .clear(pump_clear),
        .load_table(load_table),
        .trim_start(trim_start),
        .band(band),
        .ratio_quarters({integer_part, fraction[19:18]}),
        .integer_part(integer_part),
        .count_difference(count_difference),
        .code(code),
        .offset_scale(offset_scale),
        .busy(pump_busy)
    );

    lock_detector lock (
        .clk(ref_clk),
        .rst_n(ref_rst_n),
        .enable(lock_enable),
        .div_edges(div_edges),
        .locked(locked),
        .lost(lost)
    );

    startup_sequencer sequencer (
        .clk(ref_clk),
        .rst_n(ref_rst_n),
        .recalibrate(recalibrate),
        .override_enable(override_enable),
        .override_band(override_band),
        .duty_enable(duty_enable),
        .word_delivered(word_delivered),
        .div_edges(div_edges),
        .search_start(search_start),
        .search_done(search_done),
        .search_found(search_found),
        .search_band(search_band),
        .search_tap(search_tap),
        .gain_tap(gain_tap),
        .pump_clear(pump_clear),
        .load_table(load_table),
        .trim_start(trim_start),
        .count_difference(count_difference),
        .pump_busy(pump_busy),
        .lock_enable(lock_enable),
        .locked(locked),
        .lost(lost),
        .clear_request(clear_request),
        .hold_eight_request(hold_eight_request),
        .bias_en(bias_en),
        .cal_en(cal_en),
        .precharge(precharge),
        .cal_sel(cal_sel),
        .band(band),
        .dc_en(dc_en),
        .cal_fail(cal_fail)
    );

    ratio_control #(.RESET_RATIO(RESET_WORD[24:20])) ratio (
        .div_clk(div_clk),
        .rst_n(div_rst_n),
        .clear_request(clear_request),
        .hold_eight_request(hold_eight_request),
        .fraction(fraction_div),
        .integer_part(integer_div),
        .n(n)
    );

    duty_trim_counter duty_trim (
        .clk(cmp_clk),
        .rst_n(compare_rst_n),
        .enable(dc_en),
        .duty_hi(duty_hi),
        .trim(trim_code),
        .therm_n(trim_therm_n),
        .settled(duty_settled)
    );
    assign trim = {trim_therm_n, trim_code[3:0]};

    assign offset_en = offset_enable;

endmodule
