module tx_duty #(
    parameter int SETTLE = 1024,
    // 1 when a higher code lengthens the high time of 1010 at the
    // limiting_amp output, 0 for clkbuf_8g's duty trim, which shortens it
    parameter bit DUTY_RISING = 1'b0,
    parameter bit LA_RISING = 1'b1
) (
    input  logic       ph0,
    input  logic       reset_n,
    input  logic       start,
    input  logic       abort,
    input  logic       duty_high,
    input  logic       duty_write,
    input  logic [5:0] written_code,
    input  logic [3:0] duty_offset,
    output logic [5:0] duty_code,
    output logic [3:0] la_trim,
    output logic       chop,
    output logic       duty_clk,
    output logic       train_pattern,
    output logic       train_inverted,
    output logic       finished,
    output logic       failed
);

    typedef enum logic [2:0] {IDLE, SETTLING, CLOCKING, WAITING, DECIDING} phase_t;

    phase_t      phase;
    logic [$clog2(SETTLE+1)-1:0] count;
    logic [2:0]  search;
    logic        first;
    logic        first_sign;
    logic        upward;
    logic [8:0]  duty_sum;
    logic [5:0]  la_sum;
    logic        on_la;
    logic        sign;
    logic        rising;
    logic [5:0]  code;
    logic        heading;
    logic        at_rail;
    logic [6:0]  trip;
    logic [8:0]  duty_total;
    logic [5:0]  la_total;
    logic [7:0]  offset_code;
    logic [5:0]  shifted_code;

    // searches 0 to 3 on duty_code (1010 straight, crossed, 0101 straight,
    // crossed), 4 and 5 on la_trim with 1010
    assign on_la = search[2];
    assign code = on_la ? {2'b00, la_trim} : duty_code;
    assign sign = duty_high ^ chop;
    assign rising = on_la ? LA_RISING : DUTY_RISING ^ train_inverted;
    assign heading = first ? sign ^ rising : upward;
    assign at_rail = heading ? (on_la ? la_trim == 4'd15 : duty_code == 6'd63) : code == 6'd0;
    assign trip = upward ? {code, 1'b0} - 7'd1 : {code, 1'b0} + 7'd1;
    assign duty_total = duty_sum + 9'(trip);
    assign la_total = la_sum + 6'(trip);

    // the loop's code less the signed offset, clamped to the trim's range
    assign offset_code = {2'b00, duty_code} - {{4{duty_offset[3]}}, duty_offset};
    assign shifted_code = offset_code[7] ? 6'd0 : offset_code[6] ? 6'd63 : offset_code[5:0];

    always_ff @(posedge ph0 or negedge reset_n)
        if (!reset_n) begin
            phase <= IDLE;
            count <= '0;
            search <= '0;
            first <= 1'b0;
            first_sign <= 1'b0;
            upward <= 1'b0;
            duty_sum <= '0;
            la_sum <= '0;
            duty_code <= 6'd32;
            la_trim <= 4'd8;
            chop <= 1'b0;
            duty_clk <= 1'b0;
            train_pattern <= 1'b0;
            train_inverted <= 1'b0;
            finished <= 1'b0;
            failed <= 1'b0;
        end else begin
            finished <= 1'b0;

            if (abort && phase != IDLE) begin
                phase <= IDLE;
                duty_clk <= 1'b0;
                chop <= 1'b0;
                train_pattern <= 1'b0;
            end else
                case (phase)
                    IDLE:
                        if (start) begin
                            search <= 3'd0;
                            first <= 1'b1;
                            duty_sum <= '0;
                            la_sum <= '0;
                            chop <= 1'b0;
                            train_pattern <= 1'b1;
                            train_inverted <= 1'b0;
                            failed <= 1'b0;
                            count <= '0;
                            phase <= SETTLING;
                        end else if (duty_write)
                            duty_code <= written_code;

                    SETTLING:
                        if (count == SETTLE - 1) phase <= CLOCKING;
                        else                     count <= count + 1'b1;

                    CLOCKING: begin
                        duty_clk <= 1'b1;
                        phase <= WAITING;
                    end

                    WAITING: begin
                        duty_clk <= 1'b0;
                        phase <= DECIDING;
                    end

                    DECIDING: begin
                        count <= '0;
                        phase <= SETTLING;
                        if (!first && sign != first_sign) begin
                            // tripped between this code and the one before,
                            // kept as twice their mean
                            first <= 1'b1;
                            search <= search + 1'b1;
                            chop <= ~chop;
                            if (search == 3'd1) train_inverted <= 1'b1;
                            if (search == 3'd3) begin
                                train_inverted <= 1'b0;
                                duty_code <= 6'((duty_total + 9'd4) >> 3);
                            end
                            if (on_la) la_sum <= la_total;
                            else       duty_sum <= duty_total;
                            if (search == 3'd5) begin
                                // la_trim was searched at the mean, which the offset now leaves
                                la_trim <= 4'((la_total + 6'd2) >> 2);
                                duty_code <= shifted_code;
                                train_pattern <= 1'b0;
                                chop <= 1'b0;
                                finished <= 1'b1;
                                phase <= IDLE;
                            end
                        end else begin
                            if (first) begin
                                first <= 1'b0;
                                first_sign <= sign;
                            end
                            // a search that never trips keeps its last code
                            if (at_rail) begin
                                failed <= 1'b1;
                                finished <= 1'b1;
                                train_pattern <= 1'b0;
                                chop <= 1'b0;
                                phase <= IDLE;
                            end else begin
                                upward <= heading;
                                if (on_la) la_trim <= heading ? la_trim + 1'b1 : la_trim - 1'b1;
                                else       duty_code <= heading ? duty_code + 1'b1 : duty_code - 1'b1;
                            end
                        end
                    end

                    default: phase <= IDLE;
                endcase
        end

endmodule
