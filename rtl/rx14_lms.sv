// ---------------------------------------------------------------------------
// rx14_lms.sv  sign-sign LMS of DFE tap and error threshold
// ---------------------------------------------------------------------------

module rx14_lms (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        load,
    input  logic [5:0]  model_tap,
    input  logic [7:0]  model_thr,
    input  logic        run,
    input  logic [3:0]  thr_shift,
    input  logic [3:0]  tap_shift,
    input  logic [7:0]  reversals,
    input  logic [15:0] both_words,
    input  logic [1:0]  sampled,
    input  logic        prior,
    input  logic        last,
    input  logic [1:0]  errors,
    output logic [5:0]  tap,
    output logic [7:0]  thr,
    output logic        converged
);

    typedef enum logic [1:0] {THRESHOLD, BOTH, DONE} phase_t;

    localparam int ACC_BITS = 18;

    // -----------------------------------------------------------------------
    // Signs
    // -----------------------------------------------------------------------

    // Error samples are taken with bits 0 and 8 of the word and used on data
    // ones only. e is +1 for ERR = 1, and the tap sign is e times the bit
    // before the sampled one (+1 for a one), which is bit 15 of the previous
    // word for bit 0 and bit 7 for bit 8.
    logic                       previous_last;
    logic signed [ACC_BITS-1:0] thr_delta;
    logic signed [ACC_BITS-1:0] tap_delta;

    // Sum of the signs of the two samples, data ones only
    function automatic logic signed [ACC_BITS-1:0] sum_of(input logic [1:0] used,
                                                          input logic [1:0] signs);
        logic signed [ACC_BITS-1:0] sum;
        sum = '0;
        for (int i = 0; i < 2; i++)
            if (used[i]) sum = signs[i] ? sum + ACC_BITS'(1) : sum - ACC_BITS'(1);
        return sum;
    endfunction

    assign thr_delta = sum_of(sampled, errors);
    assign tap_delta = sum_of(sampled, errors ~^ {prior, previous_last});

    // -----------------------------------------------------------------------
    // Accumulators
    // -----------------------------------------------------------------------

    // A code steps by one once its accumulator reaches +/- 2^shift, and the
    // accumulator is then cleared.
    logic signed [ACC_BITS-1:0] thr_acc;
    logic signed [ACC_BITS-1:0] tap_acc;
    logic signed [ACC_BITS-1:0] thr_sum;
    logic signed [ACC_BITS-1:0] tap_sum;
    logic signed [ACC_BITS-1:0] thr_bound;
    logic signed [ACC_BITS-1:0] tap_bound;
    logic                       thr_up;
    logic                       thr_down;
    logic                       tap_up;
    logic                       tap_down;

    always_comb begin
        thr_sum   = thr_acc + thr_delta;
        tap_sum   = tap_acc + tap_delta;
        thr_bound = ACC_BITS'(1) <<< thr_shift;
        tap_bound = ACC_BITS'(1) <<< tap_shift;
        thr_up    = thr_sum >= thr_bound;
        thr_down  = thr_sum <= -thr_bound;
        tap_up    = tap_sum >= tap_bound;
        tap_down  = tap_sum <= -tap_bound;
    end

    function automatic logic [5:0] move_tap(input logic [5:0] code, input logic up,
                                            input logic down);
        if (up && code != '1) return code + 6'd1;
        if (down && code != '0) return code - 6'd1;
        return code;
    endfunction

    function automatic logic [7:0] move_thr(input logic [7:0] code, input logic up,
                                            input logic down);
        if (up && code != '1) return code + 8'd1;
        if (down && code != '0) return code - 8'd1;
        return code;
    endfunction

    // -----------------------------------------------------------------------
    // Phases
    // -----------------------------------------------------------------------

    phase_t      phase;
    logic        direction_up;
    logic        direction_known;
    logic [7:0]  reversal_count;
    logic [15:0] both_count;

    assign converged = phase == DONE;

    // Steps of each code in the phase
    logic thr_adapts;
    logic tap_adapts;

    assign tap_adapts = run && phase == BOTH && both_count < both_words;
    assign thr_adapts = tap_adapts || (run && phase == THRESHOLD && reversal_count < reversals);

    // The previous bit and the accumulators have no reset: EQUALIZE loads
    // the codes and clears the accumulators before its first step.
    always_ff @(posedge clk)
        previous_last <= last;

    always_ff @(posedge clk)
        if (load) begin
            thr_acc <= '0;
            tap_acc <= '0;
        end else begin
            if (thr_adapts) thr_acc <= thr_up || thr_down ? '0 : thr_sum;
            if (tap_adapts) tap_acc <= tap_up || tap_down ? '0 : tap_sum;
        end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            tap             <= '0;
            thr             <= '0;
            phase           <= THRESHOLD;
            direction_up    <= 1'b0;
            direction_known <= 1'b0;
            reversal_count  <= '0;
            both_count      <= '0;
        end else if (clear || load) begin
            tap             <= load ? model_tap : 6'd0;
            thr             <= load ? model_thr : 8'd0;
            phase           <= THRESHOLD;
            direction_up    <= 1'b0;
            direction_known <= 1'b0;
            reversal_count  <= '0;
            both_count      <= '0;
        end else begin
            if (thr_adapts) thr <= move_thr(thr, thr_up, thr_down);
            if (tap_adapts) tap <= move_tap(tap, tap_up, tap_down);

            if (run)
                case (phase)
                    THRESHOLD:
                        if (reversal_count >= reversals)
                            phase <= BOTH;
                        else if (thr_up || thr_down) begin
                            if (direction_known && direction_up != thr_up &&
                                reversal_count != 8'hFF)
                                reversal_count <= reversal_count + 8'd1;
                            direction_up    <= thr_up;
                            direction_known <= 1'b1;
                        end

                    BOTH:
                        if (both_count >= both_words)
                            phase <= DONE;
                        else
                            both_count <= both_count + 16'd1;

                    default: ;
                endcase
        end

endmodule
