module tx_gearbox (
    input  logic         ph0,
    input  logic         reset_n,
    input  logic         clk_word,
    input  logic [127:0] word,
    input  logic [2:0]   source,
    input  logic         prbs31,
    input  logic         train_pattern,
    input  logic         train_inverted,
    input  logic         train_alternating,
    input  logic         train_levels,
    input  logic         train_level,
    output logic [63:0]  out_word
);

    localparam logic [2:0] SOURCE_DATA = 3'd0;
    localparam logic [2:0] SOURCE_PRBS = 3'd1;
    localparam logic [2:0] SOURCE_CLOCK = 3'd2;
    localparam logic [2:0] SOURCE_CLOCK_INVERTED = 3'd3;
    localparam logic [2:0] SOURCE_HOLD = 3'd4;
    localparam logic [63:0] CLOCK_PATTERN = {32{2'b01}};
    // 1010 in slots 0 to 3 and 0101 in slots 4 to 7, so every word holds one block of each
    localparam logic [63:0] ALTERNATING_PATTERN = {~CLOCK_PATTERN[63:32], CLOCK_PATTERN[31:0]};

    logic         word_phase;
    logic         capture;
    logic [127:0] held;
    logic [63:0]  prbs7_bits;
    logic [63:0]  prbs31_bits;
    logic         prbs_selected;
    logic [63:0]  data_half;
    logic [63:0]  next_word;
    logic [63:0]  word_register;
    logic [31:0]  late_half;

    // half select from clk_word seen on the falling edge, never a toggle
    // register, so every reset gives the same word alignment
    always_ff @(negedge ph0 or negedge reset_n)
        if (!reset_n) word_phase <= 1'b0;
        else          word_phase <= clk_word;

    assign capture = !word_phase;
    assign data_half = capture ? held[127:64] : held[63:0];

    always_ff @(posedge ph0 or negedge reset_n)
        if (!reset_n)     held <= '0;
        else if (capture) held <= word;

    // pattern source
    assign prbs_selected = source == SOURCE_PRBS && !train_pattern;

    tx_prbs #(.ORDER(7), .TAP(6)) prbs7 (
        .ph0(ph0), .reset_n(reset_n), .run(prbs_selected && !prbs31), .bits(prbs7_bits));

    tx_prbs #(.ORDER(31), .TAP(28)) prbs31_generator (
        .ph0(ph0), .reset_n(reset_n), .run(prbs_selected && prbs31), .bits(prbs31_bits));

    always_comb
        if (train_pattern) begin
            if (train_levels)           next_word = {64{train_level}};
            else if (train_alternating) next_word = ALTERNATING_PATTERN;
            else                        next_word = train_inverted ? ~CLOCK_PATTERN : CLOCK_PATTERN;
        end else
            case (source)
                SOURCE_PRBS:           next_word = prbs31 ? prbs31_bits : prbs7_bits;
                SOURCE_CLOCK:          next_word = CLOCK_PATTERN;
                SOURCE_CLOCK_INVERTED: next_word = ~CLOCK_PATTERN;
                SOURCE_HOLD:           next_word = word_register;
                default:               next_word = data_half;
            endcase

    // output register, slots 4 to 7 relaunched on the falling edge
    always_ff @(posedge ph0 or negedge reset_n)
        if (!reset_n) word_register <= '0;
        else          word_register <= next_word;

    always_ff @(negedge ph0 or negedge reset_n)
        if (!reset_n) late_half <= '0;
        else          late_half <= word_register[63:32];

    assign out_word = {late_half, word_register[31:0]};

endmodule
