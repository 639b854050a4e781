module tx_calibration #(
    parameter int SETTLE = 512
) (
    input  logic       ph0,
    input  logic       reset_n,
    input  logic       start,
    input  logic       select,
    input  logic       abort,
    input  logic       cal_high,
    output logic [4:0] mod_trim,
    output logic [4:0] bias_trim,
    output logic [4:0] mod_rtrim,
    output logic [4:0] bias_rtrim,
    output logic       cal_sel,
    output logic       cal_clk,
    output logic       finished,
    output logic       failed
);

    typedef enum logic [2:0] {IDLE, SETTLING, CLOCKING, WAITING, DECIDING} phase_t;

    phase_t      phase;
    logic [$clog2(SETTLE+1)-1:0] count;
    logic [2:0]  step;
    logic        rail;
    logic [4:0]  accepted;
    logic [4:0]  trial;
    logic [4:0]  kept;
    logic        outward;

    assign trial = cal_sel ? bias_rtrim : mod_rtrim;

    // cal_high means the replica carries more than the reference
    assign kept = cal_high ? accepted : trial;
    assign outward = (accepted == 5'd0 && cal_high) || (accepted == 5'd31 && !cal_high);

    always_ff @(posedge ph0 or negedge reset_n)
        if (!reset_n) begin
            phase <= IDLE;
            count <= '0;
            step <= '0;
            rail <= 1'b0;
            accepted <= '0;
            mod_trim <= 5'd16;
            bias_trim <= 5'd16;
            mod_rtrim <= 5'd16;
            bias_rtrim <= 5'd16;
            cal_sel <= 1'b0;
            cal_clk <= 1'b0;
            finished <= 1'b0;
            failed <= 1'b0;
        end else begin
            finished <= 1'b0;

            // a time-out loads the lowest gain, so a failed search never raises the current
            if (abort && phase != IDLE) begin
                phase <= IDLE;
                cal_clk <= 1'b0;
                if (cal_sel) bias_trim <= 5'd0;
                else         mod_trim <= 5'd0;
            end else
                case (phase)
                    IDLE:
                        if (start) begin
                            cal_sel <= select;
                            accepted <= 5'd0;
                            step <= 3'd4;
                            rail <= 1'b0;
                            count <= '0;
                            failed <= 1'b0;
                            if (select) bias_rtrim <= 5'd16;
                            else        mod_rtrim <= 5'd16;
                            phase <= SETTLING;
                        end

                    SETTLING:
                        if (count == SETTLE - 1) phase <= CLOCKING;
                        else                     count <= count + 1'b1;

                    CLOCKING: begin
                        cal_clk <= 1'b1;
                        phase <= WAITING;
                    end

                    WAITING: begin
                        cal_clk <= 1'b0;
                        phase <= DECIDING;
                    end

                    DECIDING: begin
                        count <= '0;
                        if (rail) begin
                            // one more compare at a rail, failed if it still points outward
                            failed <= outward;
                            finished <= 1'b1;
                            phase <= IDLE;
                            if (cal_sel) bias_trim <= outward ? 5'd0 : accepted;
                            else         mod_trim <= outward ? 5'd0 : accepted;
                        end else if (step == 3'd0) begin
                            accepted <= kept;
                            if (cal_sel) bias_rtrim <= kept;
                            else         mod_rtrim <= kept;
                            if (kept == 5'd0 || kept == 5'd31) begin
                                rail <= 1'b1;
                                phase <= SETTLING;
                            end else begin
                                finished <= 1'b1;
                                phase <= IDLE;
                                if (cal_sel) bias_trim <= kept;
                                else         mod_trim <= kept;
                            end
                        end else begin
                            accepted <= kept;
                            step <= step - 1'b1;
                            if (cal_sel) bias_rtrim <= kept | (5'd1 << (step - 1'b1));
                            else         mod_rtrim <= kept | (5'd1 << (step - 1'b1));
                            phase <= SETTLING;
                        end
                    end

                    default: phase <= IDLE;
                endcase
        end

endmodule
