// ---------------------------------------------------------------------------
// rx14_prbs7_check.sv  self-synchronising PRBS7 checker
// ---------------------------------------------------------------------------

module rx14_prbs7_check (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        clear,
    input  logic [15:0] word,
    output logic [31:0] errors,
    output logic [31:0] bits
);

    localparam int WORD_BITS = 16;

    // Prediction
    // Each bit is predicted as b[n-6] xor b[n-7] from the received stream, so
    // one wrong bit is counted up to three times (itself and the two bits it
    // predicts).
    logic [6:0]            history;
    logic [WORD_BITS:0]    stream;
    logic [WORD_BITS-1:0]  mismatch;
    logic [4:0]            mismatch_count;

    assign stream         = {word[WORD_BITS-7:0], history};
    assign mismatch       = word ^ stream[WORD_BITS:1] ^ stream[WORD_BITS-1:0];
    assign mismatch_count = 5'($countones(mismatch));

    // Saturating sums
    logic [32:0] errors_sum;
    logic [32:0] bits_sum;

    assign errors_sum = {1'b0, errors} + {28'd0, mismatch_count};
    assign bits_sum   = {1'b0, bits} + 33'd16;

    // The history is loaded every word and read only while counting
    always_ff @(posedge clk)
        history <= word[WORD_BITS-1:WORD_BITS-7];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            errors <= '0;
            bits   <= '0;
        end else if (clear) begin
            errors <= '0;
            bits   <= '0;
        end else if (enable) begin
            errors <= errors_sum[32] ? '1 : errors_sum[31:0];
            bits   <= bits_sum[32]   ? '1 : bits_sum[31:0];
        end

endmodule
