module tx_registers (
    input  logic       ph0,
    input  logic       reset_n,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    input  logic [4:0] mod_trim,
    input  logic [4:0] bias_trim,
    input  logic [5:0] duty_code,
    input  logic [4:0] la_trim,
    input  logic [7:0] status_flags,
    input  logic [3:0] state,
    output logic       enable,
    output logic       start_cal,
    output logic       start_duty,
    output logic       prbs31,
    output logic [2:0] source,
    output logic [5:0] mod_code,
    output logic [4:0] bias_code,
    output logic       sum_clamped,
    output logic       duty_write,
    output logic [3:0] duty_offset,
    output logic [7:0] reg_rdata
);

    localparam logic [3:0] ADDRESS_CTRL = 4'd0;
    localparam logic [3:0] ADDRESS_MOD_CODE = 4'd1;
    localparam logic [3:0] ADDRESS_BIAS_CODE = 4'd2;
    localparam logic [3:0] ADDRESS_MOD_TRIM = 4'd3;
    localparam logic [3:0] ADDRESS_BIAS_TRIM = 4'd4;
    localparam logic [3:0] ADDRESS_DUTY_CODE = 4'd5;
    localparam logic [3:0] ADDRESS_STATUS = 4'd6;
    localparam logic [3:0] ADDRESS_STATE = 4'd7;
    localparam logic [3:0] ADDRESS_LA_TRIM = 4'd8;
    localparam logic [3:0] ADDRESS_DUTY_OFFSET = 4'd9;

    // duty_code steps taken off the loop's code, signed. the output stage shortens the high at
    // the VCSEL by 1.7 to 4.4 ps, which the detector does not see, and five steps lengthen it
    // by 2.4 to 3.6 ps
    localparam logic [3:0] DUTY_OFFSET_RESET = 4'd0;

    // targets in units of 1/1953 mA above the 3 mA floor, 248 a mod code and
    // 126 a bias code, so the 12 mA cap is 17577 units
    localparam int MOD_UNITS = 248;
    localparam int BIAS_UNITS = 126;
    localparam int CAP_UNITS = 17577;

    function automatic logic [5:0] mod_limit(input logic [4:0] bias);
        mod_limit = '0;
        for (int m = 0; m < 64; m++)
            if (MOD_UNITS * m + BIAS_UNITS * int'(bias) <= CAP_UNITS) mod_limit = 6'(m);
    endfunction

    function automatic logic [4:0] bias_limit(input logic [5:0] modulation);
        bias_limit = '0;
        for (int b = 0; b < 32; b++)
            if (MOD_UNITS * int'(modulation) + BIAS_UNITS * b <= CAP_UNITS) bias_limit = 5'(b);
    endfunction

    logic       write_ctrl;
    logic       write_mod;
    logic       write_bias;
    logic       write_offset;
    logic [5:0] mod_allowed;
    logic [4:0] bias_allowed;
    logic [7:0] status;

    assign write_ctrl = reg_we && reg_addr == ADDRESS_CTRL;
    assign write_mod = reg_we && reg_addr == ADDRESS_MOD_CODE;
    assign write_bias = reg_we && reg_addr == ADDRESS_BIAS_CODE;
    assign duty_write = reg_we && reg_addr == ADDRESS_DUTY_CODE;
    assign write_offset = reg_we && reg_addr == ADDRESS_DUTY_OFFSET;
    assign mod_allowed = mod_limit(bias_code);
    assign bias_allowed = bias_limit(mod_code);
    assign status = {status_flags[7:6], sum_clamped, status_flags[4:0]};

    // control, start bits read back as 0
    always_ff @(posedge ph0 or negedge reset_n)
        if (!reset_n) begin
            enable <= 1'b1;
            start_cal <= 1'b0;
            start_duty <= 1'b0;
            prbs31 <= 1'b0;
            source <= 3'd0;
        end else begin
            start_cal <= write_ctrl && reg_wdata[1];
            start_duty <= write_ctrl && reg_wdata[2];
            if (write_ctrl) begin
                enable <= reg_wdata[0];
                prbs31 <= reg_wdata[3];
                source <= reg_wdata[6:4];
            end
        end

    // codes with the clamp on the sum of targets
    always_ff @(posedge ph0 or negedge reset_n)
        if (!reset_n) begin
            mod_code <= 6'd47;
            bias_code <= 5'd16;
            sum_clamped <= 1'b0;
        end else if (write_mod) begin
            mod_code <= reg_wdata[5:0] > mod_allowed ? mod_allowed : reg_wdata[5:0];
            sum_clamped <= reg_wdata[5:0] > mod_allowed;
        end else if (write_bias) begin
            bias_code <= reg_wdata[4:0] > bias_allowed ? bias_allowed : reg_wdata[4:0];
            sum_clamped <= reg_wdata[4:0] > bias_allowed;
        end

    // duty offset
    always_ff @(posedge ph0 or negedge reset_n)
        if (!reset_n)          duty_offset <= DUTY_OFFSET_RESET;
        else if (write_offset) duty_offset <= reg_wdata[3:0];

    // read port
    always_comb
        case (reg_addr)
            ADDRESS_CTRL:      reg_rdata = {1'b0, source, prbs31, 2'b00, enable};
            ADDRESS_MOD_CODE:  reg_rdata = {2'b00, mod_code};
            ADDRESS_BIAS_CODE: reg_rdata = {3'b000, bias_code};
            ADDRESS_MOD_TRIM:  reg_rdata = {3'b000, mod_trim};
            ADDRESS_BIAS_TRIM: reg_rdata = {3'b000, bias_trim};
            ADDRESS_DUTY_CODE: reg_rdata = {2'b00, duty_code};
            ADDRESS_STATUS:    reg_rdata = status;
            ADDRESS_STATE:     reg_rdata = {4'b0000, state};
            ADDRESS_LA_TRIM:   reg_rdata = {3'b000, la_trim};
            ADDRESS_DUTY_OFFSET: reg_rdata = {{4{duty_offset[3]}}, duty_offset};
            default:           reg_rdata = 8'h00;
        endcase

endmodule
