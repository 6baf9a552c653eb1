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

    localparam int ACC_BITS  = 18;
    localparam int MEAN_LOG  = 10;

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

    // -----------------------------------------------------------------------
    // Threshold mean
    // -----------------------------------------------------------------------

    // The sign-sign loop dithers the threshold over a few codes about its
    // equilibrium, and the code it holds when adaptation stops is any one of
    // them. EQUALIZE therefore ends with the threshold at the rounded mean of
    // its codes over the last 2^MEAN_LOG words of the joint phase, which
    // needs a joint phase at least that long; a shorter one keeps the last
    // code.
    localparam logic [15:0] MEAN_WORDS = 16'd1 << MEAN_LOG;

    logic [7+MEAN_LOG:0] thr_total;
    logic                averaging;
    logic                mean_ready;
    logic [7:0]          thr_mean;

    assign mean_ready = both_words >= MEAN_WORDS;
    assign averaging  = tap_adapts && mean_ready && both_words - both_count <= MEAN_WORDS;
    assign thr_mean   = 8'((thr_total + (MEAN_LOG + 8)'(1 << (MEAN_LOG - 1))) >> MEAN_LOG);

    // The previous bit and the accumulators have no reset: EQUALIZE loads
    // the codes and clears the accumulators before its first step.
    always_ff @(posedge clk)
        previous_last <= last;

    always_ff @(posedge clk)
        if (load) begin
            thr_acc   <= '0;
            tap_acc   <= '0;
            thr_total <= '0;
        end else begin
            if (thr_adapts) thr_acc <= thr_up || thr_down ? '0 : thr_sum;
            if (tap_adapts) tap_acc <= tap_up || tap_down ? '0 : tap_sum;
            if (averaging)  thr_total <= thr_total + (MEAN_LOG + 8)'(thr);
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
                        if (both_count >= both_words) begin
                            phase <= DONE;
                            if (mean_ready) thr <= thr_mean;
                        end else
                            both_count <= both_count + 16'd1;

                    default: ;
                endcase
        end

endmodule
