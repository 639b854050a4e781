module tx_logic #(
    parameter int BIAS_SETTLE = 4096,
    parameter int CAL_SETTLE = 512,
    parameter int DUTY_SETTLE = 1024,
    parameter int REFERENCE_WORDS = 64
) (
    input  logic         ph0,
    input  logic         rst_n,
    input  logic         clk_word,
    input  logic [127:0] word,
    input  logic [3:0]   reg_addr,
    input  logic [7:0]   reg_wdata,
    input  logic         reg_we,
    output logic [7:0]   reg_rdata,
    output logic [63:0]  out_word,
    output logic [5:0]   mod_code,
    output logic [4:0]   bias_code,
    output logic [4:0]   mod_trim,
    output logic [4:0]   bias_trim,
    output logic [4:0]   mod_rtrim,
    output logic [4:0]   bias_rtrim,
    output logic         en,
    output logic [5:0]   duty_code,
    output logic [4:0]   la_trim,
    output logic         cal_sel,
    output logic         cal_clk,
    input  logic         cal_high,
    output logic         chop,
    output logic         duty_clk,
    output logic         duty_sample_one,
    output logic         duty_sample_zero,
    output logic         duty_share,
    input  logic         duty_high
);

    // six compares at most, each its settling wait and three cycles
    localparam int CAL_TIMEOUT = 8 * (CAL_SETTLE + 4);
    // the reference's levels and strobes, then 4 x 64 duty_code decisions and 2 x 32 la_trim
    // decisions at most
    localparam int DUTY_TIMEOUT = DUTY_SETTLE + 2 * REFERENCE_WORDS + 8 + 320 * (DUTY_SETTLE + 4);

    logic       reset_n;
    logic       enable;
    logic       start_cal;
    logic       start_duty;
    logic       prbs31;
    logic [2:0] source;
    logic [5:0] mod_written;
    logic [4:0] bias_written;
    logic       sum_clamped;
    logic       duty_write;
    logic [3:0] duty_offset;
    logic       cal_start;
    logic       cal_select;
    logic       cal_abort;
    logic       cal_finished;
    logic       cal_failed;
    logic       duty_start;
    logic       duty_abort;
    logic       duty_finished;
    logic       duty_failed;
    logic       train_pattern;
    logic       train_inverted;
    logic       train_alternating;
    logic       train_levels;
    logic       train_level;
    logic       codes_live;
    logic [3:0] state;
    logic [7:0] status_flags;
    logic [7:0] status;

    tx_reset reset_sync (.ph0(ph0), .rst_n(rst_n), .reset_n(reset_n));

    tx_registers registers (
        .ph0(ph0), .reset_n(reset_n),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we),
        .mod_trim(mod_trim), .bias_trim(bias_trim), .duty_code(duty_code), .la_trim(la_trim),
        .status_flags(status_flags), .state(state),
        .enable(enable), .start_cal(start_cal), .start_duty(start_duty),
        .prbs31(prbs31), .source(source),
        .mod_code(mod_written), .bias_code(bias_written), .sum_clamped(sum_clamped),
        .duty_write(duty_write), .duty_offset(duty_offset), .reg_rdata(reg_rdata));

    tx_sequencer #(
        .BIAS_SETTLE(BIAS_SETTLE), .CAL_TIMEOUT(CAL_TIMEOUT), .DUTY_TIMEOUT(DUTY_TIMEOUT)
    ) sequencer (
        .ph0(ph0), .reset_n(reset_n),
        .start_cal(start_cal), .start_duty(start_duty),
        .cal_finished(cal_finished), .cal_failed(cal_failed),
        .duty_finished(duty_finished), .duty_failed(duty_failed),
        .cal_start(cal_start), .cal_select(cal_select), .cal_abort(cal_abort),
        .duty_start(duty_start), .duty_abort(duty_abort),
        .codes_live(codes_live), .state(state), .status_flags(status_flags));

    tx_calibration #(.SETTLE(CAL_SETTLE)) calibration (
        .ph0(ph0), .reset_n(reset_n),
        .start(cal_start), .select(cal_select), .abort(cal_abort), .cal_high(cal_high),
        .mod_trim(mod_trim), .bias_trim(bias_trim), .mod_rtrim(mod_rtrim), .bias_rtrim(bias_rtrim),
        .cal_sel(cal_sel), .cal_clk(cal_clk), .finished(cal_finished), .failed(cal_failed));

    tx_duty #(.SETTLE(DUTY_SETTLE), .REFERENCE_WORDS(REFERENCE_WORDS)) duty (
        .ph0(ph0), .reset_n(reset_n),
        .start(duty_start), .abort(duty_abort), .duty_high(duty_high),
        .duty_write(duty_write), .written_code(reg_wdata[5:0]), .duty_offset(duty_offset),
        .duty_code(duty_code), .la_trim(la_trim), .chop(chop), .duty_clk(duty_clk),
        .train_pattern(train_pattern), .train_inverted(train_inverted),
        .train_alternating(train_alternating), .train_levels(train_levels), .train_level(train_level),
        .sample_one(duty_sample_one), .sample_zero(duty_sample_zero), .share(duty_share),
        .finished(duty_finished), .failed(duty_failed));

    tx_gearbox gearbox (
        .ph0(ph0), .reset_n(reset_n), .clk_word(clk_word), .word(word),
        .source(source), .prbs31(prbs31),
        .train_pattern(train_pattern), .train_inverted(train_inverted),
        .train_alternating(train_alternating), .train_levels(train_levels), .train_level(train_level),
        .out_word(out_word));

    // written codes reach the DACs once both calibrations have ended
    assign mod_code = codes_live ? mod_written : 6'd47;
    assign bias_code = codes_live ? bias_written : 5'd16;
    assign en = enable;
    assign status = {status_flags[7:6], sum_clamped, status_flags[4:0]};

endmodule
