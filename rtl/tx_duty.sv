module tx_duty #(
    parameter int SETTLE = 1024,
    // ones words, and as many zeros words, whose runs are sampled for the reference
    parameter int REFERENCE_WORDS = 64,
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
    output logic [4:0] la_trim,
    output logic       chop,
    output logic       duty_clk,
    output logic       train_pattern,
    output logic       train_inverted,
    output logic       train_alternating,
    output logic       train_levels,
    output logic       train_level,
    output logic       sample_one,
    output logic       sample_zero,
    output logic       share,
    output logic       finished,
    output logic       failed
);

    typedef enum logic [2:0] {IDLE, LEVELS, SAMPLING, RELEASING, SETTLING, CLOCKING, WAITING, DECIDING} phase_t;

    localparam int COUNT_LIMIT = SETTLE > 2 * REFERENCE_WORDS ? SETTLE : 2 * REFERENCE_WORDS;
    // cycles of levels after the last sampled word, until every strobe has fallen
    localparam int RELEASE = 4;

    phase_t      phase;
    logic [$clog2(COUNT_LIMIT+1)-1:0] count;
    logic [2:0]  search;
    logic        first;
    logic        first_sign;
    logic        upward;
    logic [8:0]  duty_sum;
    logic [6:0]  la_sum;
    logic        on_la;
    logic        sign;
    logic        rising;
    logic [5:0]  code;
    logic        heading;
    logic        at_rail;
    logic [6:0]  trip;
    logic [8:0]  duty_total;
    logic [7:0]  la_total;
    logic [7:0]  offset_code;
    logic [5:0]  shifted_code;
    logic        sampling;
    logic        launched_one;
    logic        launched_zero;
    logic        one_early;
    logic        zero_early;
    logic        one_late;
    logic        zero_late;

    // searches 0 to 3 on duty_code (1010 straight, crossed, 0101 straight,
    // crossed), 4 and 5 on la_trim with alternating blocks of 1010 and 0101
    assign on_la = search[2];
    assign code = on_la ? {1'b0, la_trim} : duty_code;
    assign sign = duty_high ^ chop;
    assign rising = on_la ? LA_RISING : DUTY_RISING ^ train_inverted;
    assign heading = first ? sign ^ rising : upward;
    assign at_rail = heading ? (on_la ? la_trim == 5'd31 : duty_code == 6'd63) : code == 6'd0;
    assign trip = upward ? {code, 1'b0} - 7'd1 : {code, 1'b0} + 7'd1;
    assign duty_total = duty_sum + 9'(trip);
    assign la_total = {1'b0, la_sum} + {1'b0, trip};

    // the loop's code less the signed offset, clamped to the trim's range
    assign offset_code = {2'b00, duty_code} - {{4{duty_offset[3]}}, duty_offset};
    assign shifted_code = offset_code[7] ? 6'd0 : offset_code[6] ? 6'd63 : offset_code[5:0];

    // strobe timing. a level set in cycle k is launched by the output register at the next rising
    // edge, and its run reaches the pad 5.0 ns after that edge less the trace's 0.1 ns, so it spans
    // 0.9 ns to 4.9 ns after the rising edge that ends cycle k + 1. each strobe is high from the
    // falling edge to the rising edge of cycle k + 2, 1.1 ns after its run starts at the pad and
    // 0.9 ns before it ends, which leaves the strobes' launch delay up to 0.5 ns
    always_ff @(posedge ph0 or negedge reset_n)
        if (!reset_n) begin
            launched_one <= 1'b0;
            launched_zero <= 1'b0;
            one_early <= 1'b0;
            zero_early <= 1'b0;
        end else if (abort) begin
            launched_one <= 1'b0;
            launched_zero <= 1'b0;
            one_early <= 1'b0;
            zero_early <= 1'b0;
        end else begin
            launched_one <= sampling && train_level;
            launched_zero <= sampling && !train_level;
            one_early <= launched_one;
            zero_early <= launched_zero;
        end

    always_ff @(negedge ph0 or negedge reset_n)
        if (!reset_n) begin
            one_late <= 1'b0;
            zero_late <= 1'b0;
        end else begin
            one_late <= one_early;
            zero_late <= zero_early;
        end

    // the second half of each early cycle, glitch free since the two flops change on opposite edges
    assign sample_one = one_early && one_late;
    assign sample_zero = zero_early && zero_late;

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
            la_trim <= 5'd16;
            chop <= 1'b0;
            duty_clk <= 1'b0;
            train_pattern <= 1'b0;
            train_inverted <= 1'b0;
            train_alternating <= 1'b0;
            train_levels <= 1'b0;
            train_level <= 1'b0;
            sampling <= 1'b0;
            share <= 1'b0;
            finished <= 1'b0;
            failed <= 1'b0;
        end else begin
            finished <= 1'b0;

            if (abort && phase != IDLE) begin
                phase <= IDLE;
                duty_clk <= 1'b0;
                chop <= 1'b0;
                train_pattern <= 1'b0;
                train_alternating <= 1'b0;
                train_levels <= 1'b0;
                sampling <= 1'b0;
                share <= 1'b0;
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
                            train_alternating <= 1'b0;
                            train_levels <= 1'b1;
                            train_level <= 1'b1;
                            share <= 1'b0;
                            failed <= 1'b0;
                            count <= '0;
                            phase <= LEVELS;
                        end else if (duty_write)
                            duty_code <= written_code;

                    // words of 64 ones then 64 zeros until the pad's levels settle
                    LEVELS: begin
                        train_level <= !train_level;
                        if (count == SETTLE - 1) begin
                            count <= '0;
                            sampling <= 1'b1;
                            phase <= SAMPLING;
                        end else
                            count <= count + 1'b1;
                    end

                    SAMPLING: begin
                        train_level <= !train_level;
                        if (count == 2 * REFERENCE_WORDS - 1) begin
                            count <= '0;
                            sampling <= 1'b0;
                            phase <= RELEASING;
                        end else
                            count <= count + 1'b1;
                    end

                    // share only once both strobes are down, then held through every search
                    RELEASING:
                        if (count == RELEASE - 1) begin
                            count <= '0;
                            train_levels <= 1'b0;
                            share <= 1'b1;
                            phase <= SETTLING;
                        end else begin
                            train_level <= !train_level;
                            count <= count + 1'b1;
                        end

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
                                // la_trim on blocks of both phases, so duty_code's rounding cancels
                                train_inverted <= 1'b0;
                                train_alternating <= 1'b1;
                                duty_code <= 6'((duty_total + 9'd4) >> 3);
                            end
                            if (on_la) la_sum <= la_total[6:0];
                            else       duty_sum <= duty_total;
                            if (search == 3'd5) begin
                                // la_trim was searched at the mean, which the offset now leaves
                                la_trim <= 5'((la_total + 8'd2) >> 2);
                                duty_code <= shifted_code;
                                train_pattern <= 1'b0;
                                train_alternating <= 1'b0;
                                share <= 1'b0;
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
                                train_alternating <= 1'b0;
                                share <= 1'b0;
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
