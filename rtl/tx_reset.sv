module tx_reset (
    input  logic ph0,
    input  logic rst_n,
    output logic reset_n
);

    logic [1:0] release_chain;

    // asynchronous assert, release two edges of ph0 later
    always_ff @(posedge ph0 or negedge rst_n)
        if (!rst_n) release_chain <= 2'b00;
        else        release_chain <= {release_chain[0], 1'b1};

    assign reset_n = release_chain[1];

endmodule
