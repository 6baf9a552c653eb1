// ---------------------------------------------------------------------------
// rx14_prbs7_gen.sv  PRBS7 generator, 16 bits a word
// ---------------------------------------------------------------------------

module rx14_prbs7_gen (
    input  logic        clk,
    input  logic        rst_n,
    output logic [15:0] prbs
);

    localparam logic [6:0] SEED       = 7'h7F;
    localparam int         WORD_BITS  = 16;

    // State bit 6 is the next bit out, so the first seven bits are the seed
    function automatic logic [WORD_BITS+6:0] advance(input logic [6:0] start);
        logic [6:0]           state;
        logic [WORD_BITS-1:0] bits;
        state = start;
        for (int i = 0; i < WORD_BITS; i++) begin
            bits[i] = state[6];
            state   = {state[5:0], state[6] ^ state[5]};
        end
        return {state, bits};
    endfunction

    logic [6:0]           state;
    logic [6:0]           state_next;
    logic [WORD_BITS-1:0] bits;

    assign {state_next, bits} = advance(state);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state <= SEED;
            prbs  <= '0;
        end else begin
            state <= state_next;
            prbs  <= bits;
        end

endmodule
