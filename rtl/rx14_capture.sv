// ---------------------------------------------------------------------------
// rx14_capture.sv  8:16 word capture from the deserializer
// ---------------------------------------------------------------------------

module rx14_capture (
    input  logic        ck1g75,
    input  logic        ck875,
    input  logic        rst_1g75_n,
    input  logic        rst_875_n,
    input  logic [7:0]  d,
    input  logic        err,
    output logic [15:0] word,
    output logic [1:0]  errors
);

    // -----------------------------------------------------------------------
    // ck875 phase
    // -----------------------------------------------------------------------

    logic phase;

    always_ff @(posedge ck875 or negedge rst_875_n)
        if (!rst_875_n) phase <= 1'b0;
        else            phase <= ~phase;

    // -----------------------------------------------------------------------
    // Capture on ck1g75
    // -----------------------------------------------------------------------

    // The pair is assembled on the ck1g75 edge that falls between two ck875
    // edges, found as the edge at which the ck875 toggle has changed since the
    // previous ck1g75 edge. The ck875 flops then read a word that is steady
    // for one ck1g75 period on either side of their edge.
    logic       phase_seen;
    logic [7:0] older_data;
    logic       older_error;
    logic [15:0] pair_data;
    logic [1:0]  pair_errors;

    always_ff @(posedge ck1g75 or negedge rst_1g75_n)
        if (!rst_1g75_n) phase_seen <= 1'b0;
        else             phase_seen <= phase;

    // The data flops have no reset, because nothing reads the word before
    // TRIM, long after the first edges have loaded them.
    always_ff @(posedge ck1g75) begin
        older_data  <= d;
        older_error <= err;
        if (phase != phase_seen) begin
            pair_data   <= {d, older_data};
            pair_errors <= {err, older_error};
        end
    end

    // -----------------------------------------------------------------------
    // Word on ck875
    // -----------------------------------------------------------------------

    always_ff @(posedge ck875) begin
        word   <= pair_data;
        errors <= pair_errors;
    end

endmodule
