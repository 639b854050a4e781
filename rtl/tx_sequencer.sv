module tx_sequencer #(
    parameter int BIAS_SETTLE = 4096,
    parameter int CAL_TIMEOUT = 8192,
    parameter int DUTY_TIMEOUT = 400000
) (
    input  logic       ph0,
    input  logic       reset_n,
    input  logic       start_cal,
    input  logic       start_duty,
    input  logic       cal_finished,
    input  logic       cal_failed,
    input  logic       duty_finished,
    input  logic       duty_failed,
    output logic       cal_start,
    output logic       cal_select,
    output logic       cal_abort,
    output logic       duty_start,
    output logic       duty_abort,
    output logic       codes_live,
    output logic [3:0] state,
    output logic [7:0] status_flags
);

    localparam logic [3:0] RESET = 4'd0;
    localparam logic [3:0] BIAS_SETTLING = 4'd1;
    localparam logic [3:0] CAL_MOD = 4'd2;
    localparam logic [3:0] CAL_BIAS = 4'd3;
    localparam logic [3:0] DUTY_TRAINING = 4'd4;
    localparam logic [3:0] READY = 4'd5;

    logic [$clog2(DUTY_TIMEOUT+1)-1:0] count;
    logic ready;
    logic cal_done;
    logic cal_fail;
    logic duty_done;
    logic duty_fail;
    logic timed_out;
    logic mod_failed;
    logic duty_next;
    logic bias_launch;
    logic cal_expired;
    logic duty_expired;

    assign cal_expired = count >= CAL_TIMEOUT - 1;
    assign duty_expired = count >= DUTY_TIMEOUT - 1;
    assign ready = state == READY;
    assign status_flags = {1'b0, timed_out, 1'b0, duty_fail, duty_done, cal_fail, cal_done, ready};

    always_ff @(posedge ph0 or negedge reset_n)
        if (!reset_n) begin
            state <= RESET;
            count <= '0;
            cal_start <= 1'b0;
            cal_select <= 1'b0;
            cal_abort <= 1'b0;
            duty_start <= 1'b0;
            duty_abort <= 1'b0;
            codes_live <= 1'b0;
            cal_done <= 1'b0;
            cal_fail <= 1'b0;
            duty_done <= 1'b0;
            duty_fail <= 1'b0;
            timed_out <= 1'b0;
            mod_failed <= 1'b0;
            duty_next <= 1'b1;
            bias_launch <= 1'b0;
        end else begin
            cal_start <= 1'b0;
            cal_abort <= 1'b0;
            duty_start <= 1'b0;
            duty_abort <= 1'b0;
            count <= count + 1'b1;

            case (state)
                RESET: begin
                    count <= '0;
                    state <= BIAS_SETTLING;
                end

                BIAS_SETTLING:
                    if (count == BIAS_SETTLE - 1) begin
                        count <= '0;
                        cal_start <= 1'b1;
                        cal_select <= 1'b0;
                        state <= CAL_MOD;
                    end

                // a failed or expired step sets its flag, loads its safe code
                // and moves on, so the link always comes up with light
                CAL_MOD:
                    if (cal_finished || cal_expired) begin
                        mod_failed <= !cal_finished || cal_failed;
                        timed_out <= timed_out || !cal_finished;
                        cal_abort <= !cal_finished;
                        bias_launch <= 1'b1;
                        state <= CAL_BIAS;
                    end

                // started a cycle after the abort of an expired search
                CAL_BIAS:
                    if (bias_launch) begin
                        bias_launch <= 1'b0;
                        cal_start <= 1'b1;
                        cal_select <= 1'b1;
                        count <= '0;
                    end else if ((cal_finished || cal_expired) && !cal_start) begin
                        cal_done <= !mod_failed && cal_finished && !cal_failed;
                        cal_fail <= mod_failed || !cal_finished || cal_failed;
                        timed_out <= timed_out || !cal_finished;
                        cal_abort <= !cal_finished;
                        codes_live <= 1'b1;
                        count <= '0;
                        duty_start <= duty_next;
                        state <= duty_next ? DUTY_TRAINING : READY;
                    end

                DUTY_TRAINING:
                    if ((duty_finished || duty_expired) && !duty_start) begin
                        duty_done <= duty_finished && !duty_failed;
                        duty_fail <= !duty_finished || duty_failed;
                        timed_out <= timed_out || !duty_finished;
                        duty_abort <= !duty_finished;
                        state <= READY;
                    end

                READY: begin
                    count <= '0;
                    if (start_cal) begin
                        cal_done <= 1'b0;
                        cal_fail <= 1'b0;
                        duty_next <= 1'b0;
                        cal_start <= 1'b1;
                        cal_select <= 1'b0;
                        state <= CAL_MOD;
                    end else if (start_duty) begin
                        duty_done <= 1'b0;
                        duty_fail <= 1'b0;
                        duty_start <= 1'b1;
                        state <= DUTY_TRAINING;
                    end
                end

                default: state <= RESET;
            endcase
        end

endmodule
