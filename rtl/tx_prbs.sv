module tx_prbs #(
    parameter int ORDER = 7,
    parameter int TAP = 6
) (
    input  logic        ph0,
    input  logic        reset_n,
    input  logic        run,
    output logic [63:0] bits
);

    logic [ORDER-1:0] state;

    function automatic logic [63:0] next_bits(input logic [ORDER-1:0] start);
        logic [ORDER-1:0] shift;
        shift = start;
        for (int n = 0; n < 64; n++) begin
            next_bits[n] = shift[ORDER-1] ^ shift[TAP-1];
            shift = {shift[ORDER-2:0], next_bits[n]};
        end
    endfunction

    assign bits = next_bits(state);

    // the last ORDER bits sent form the next state, reseeded while idle
    always_ff @(posedge ph0 or negedge reset_n)
        if (!reset_n) state <= '1;
        else if (!run) state <= '1;
        else
            for (int k = 0; k < ORDER; k++) state[k] <= bits[63-k];

endmodule
