// ---------------------------------------------------------------------------
// rx14_ctrl.sv  RX14 lane logic top
// ---------------------------------------------------------------------------

module rx14_ctrl #(
    parameter int unsigned SETTLE_WORDS = 1 << 19    // other values for simulation only
) (
    input  logic        ck1g75,
    input  logic        ck875,
    input  logic        rst,
    input  logic [7:0]  d,
    input  logic        err,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [5:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic [2:0]  boost,
    output logic [5:0]  tap,
    output logic [7:0]  thr,
    output logic [6:0]  trime,
    output logic [6:0]  trimo,
    output logic [6:0]  trimx,
    output logic        cal,
    output logic        dcocen,
    output logic [2:0]  step,
    output logic [3:0]  status,
    output logic [15:0] prbs
);

    // -----------------------------------------------------------------------
    // Reset release
    // -----------------------------------------------------------------------

    logic [1:0] rst_875_sync;
    logic [1:0] rst_1g75_sync;
    logic       rst_875_n;
    logic       rst_1g75_n;

    always_ff @(posedge ck875 or posedge rst)
        if (rst) rst_875_sync <= '0;
        else     rst_875_sync <= {rst_875_sync[0], 1'b1};

    always_ff @(posedge ck1g75 or posedge rst)
        if (rst) rst_1g75_sync <= '0;
        else     rst_1g75_sync <= {rst_1g75_sync[0], 1'b1};

    assign rst_875_n  = rst_875_sync[1];
    assign rst_1g75_n = rst_1g75_sync[1];

    // -----------------------------------------------------------------------
    // Capture and PRBS
    // -----------------------------------------------------------------------

    logic [15:0] word;
    logic [1:0]  errors;
    logic        check_enable;
    logic        check_clear;
    logic [31:0] error_count;
    logic [31:0] bit_count;

    rx14_capture capture (
        .ck1g75     (ck1g75),
        .ck875      (ck875),
        .rst_1g75_n (rst_1g75_n),
        .rst_875_n  (rst_875_n),
        .d          (d),
        .err        (err),
        .word       (word),
        .errors     (errors)
    );

    rx14_prbs7_gen generator (
        .clk   (ck875),
        .rst_n (rst_875_n),
        .prbs  (prbs)
    );

    rx14_prbs7_check check (
        .clk    (ck875),
        .rst_n  (rst_875_n),
        .enable (check_enable),
        .clear  (check_clear),
        .word   (word),
        .errors (error_count),
        .bits   (bit_count)
    );

    // -----------------------------------------------------------------------
    // Registers
    // -----------------------------------------------------------------------

    logic        halt;
    logic        restart;
    logic        override;
    logic [2:0]  model_boost;
    logic [5:0]  model_tap;
    logic [7:0]  model_thr;
    logic [2:0]  ovr_boost;
    logic [5:0]  ovr_tap;
    logic [7:0]  ovr_thr;
    logic        ovr_cal;
    logic        ovr_dcocen;
    logic [6:0]  ovr_trime;
    logic [6:0]  ovr_trimo;
    logic [6:0]  ovr_trimx;
    logic [3:0]  thr_shift;
    logic [3:0]  tap_shift;
    logic [7:0]  reversals;
    logic [15:0] both_words;
    logic [11:0] vote_words;
    logic [1:0]  slicer;
    logic        error_limit;

    rx14_regs registers (
        .clk         (ck875),
        .rst_n       (rst_875_n),
        .psel        (psel),
        .penable     (penable),
        .pwrite      (pwrite),
        .paddr       (paddr),
        .pwdata      (pwdata),
        .prdata      (prdata),
        .halt        (halt),
        .restart     (restart),
        .override    (override),
        .model_boost (model_boost),
        .model_tap   (model_tap),
        .model_thr   (model_thr),
        .ovr_boost   (ovr_boost),
        .ovr_tap     (ovr_tap),
        .ovr_thr     (ovr_thr),
        .ovr_cal     (ovr_cal),
        .ovr_dcocen  (ovr_dcocen),
        .ovr_trime   (ovr_trime),
        .ovr_trimo   (ovr_trimo),
        .ovr_trimx   (ovr_trimx),
        .thr_shift   (thr_shift),
        .tap_shift   (tap_shift),
        .reversals   (reversals),
        .both_words  (both_words),
        .vote_words  (vote_words),
        .check_clear (check_clear),
        .step        (step),
        .status      (status),
        .slicer      (slicer),
        .error_limit (error_limit),
        .boost       (boost),
        .tap         (tap),
        .thr         (thr),
        .cal         (cal),
        .dcocen      (dcocen),
        .trime       (trime),
        .trimo       (trimo),
        .trimx       (trimx),
        .error_count (error_count),
        .bit_count   (bit_count)
    );

    assign pready = 1'b1;

    // -----------------------------------------------------------------------
    // Sequencer, trim and LMS
    // -----------------------------------------------------------------------

    logic       trim_clear;
    logic       trim_run;
    logic       trim_start;
    logic [1:0] trim_slicer;
    logic       trim_done;
    logic       trim_limit;
    logic [6:0] seq_trime;
    logic [6:0] seq_trimo;
    logic [6:0] seq_trimx;
    logic       lms_clear;
    logic       lms_load;
    logic       lms_run;
    logic       lms_converged;
    logic [5:0] seq_tap;
    logic [7:0] seq_thr;
    logic [2:0] seq_step;
    logic [3:0] seq_status;
    logic [2:0] seq_boost;
    logic       seq_cal;
    logic       seq_dcocen;

    rx14_seq #(
        .SETTLE_WORDS (SETTLE_WORDS)
    ) sequencer (
        .clk           (ck875),
        .rst_n         (rst_875_n),
        .halt          (halt),
        .restart       (restart),
        .model_boost   (model_boost),
        .trim_clear    (trim_clear),
        .trim_run      (trim_run),
        .trim_start    (trim_start),
        .trim_slicer   (trim_slicer),
        .trim_done     (trim_done),
        .trim_limit    (trim_limit),
        .lms_clear     (lms_clear),
        .lms_load      (lms_load),
        .lms_run       (lms_run),
        .lms_converged (lms_converged),
        .tap           (seq_tap),
        .thr           (seq_thr),
        .step          (seq_step),
        .status        (seq_status),
        .error_limit   (error_limit),
        .boost         (seq_boost),
        .cal           (seq_cal),
        .dcocen        (seq_dcocen),
        .check_enable  (check_enable)
    );

    rx14_trim trim (
        .clk        (ck875),
        .rst_n      (rst_875_n),
        .clear      (trim_clear),
        .run        (trim_run),
        .start      (trim_start),
        .slicer     (trim_slicer),
        .vote_words (vote_words),
        .word       (word),
        .errors     (errors),
        .trime      (seq_trime),
        .trimo      (seq_trimo),
        .trimx      (seq_trimx),
        .done       (trim_done),
        .limit      (trim_limit)
    );

    rx14_lms lms (
        .clk        (ck875),
        .rst_n      (rst_875_n),
        .clear      (lms_clear),
        .load       (lms_load),
        .model_tap  (model_tap),
        .model_thr  (model_thr),
        .run        (lms_run),
        .thr_shift  (thr_shift),
        .tap_shift  (tap_shift),
        .reversals  (reversals),
        .both_words (both_words),
        .sampled    ({word[8], word[0]}),
        .prior      (word[7]),
        .last       (word[15]),
        .errors     (errors),
        .tap        (seq_tap),
        .thr        (seq_thr),
        .converged  (lms_converged)
    );

    // -----------------------------------------------------------------------
    // Outputs
    // -----------------------------------------------------------------------

    always_ff @(posedge ck875 or negedge rst_875_n)
        if (!rst_875_n) begin
            step   <= '0;
            status <= '0;
            slicer <= '0;
            boost  <= '0;
            tap    <= '0;
            thr    <= '0;
            trime  <= '0;
            trimo  <= '0;
            trimx  <= '0;
            cal    <= 1'b0;
            dcocen <= 1'b0;
        end else begin
            step   <= seq_step;
            status <= seq_status;
            slicer <= trim_slicer;
            if (override) begin
                boost  <= ovr_boost;
                tap    <= ovr_tap;
                thr    <= ovr_thr;
                trime  <= ovr_trime;
                trimo  <= ovr_trimo;
                trimx  <= ovr_trimx;
                cal    <= ovr_cal;
                dcocen <= ovr_dcocen;
            end else begin
                boost  <= seq_boost;
                tap    <= seq_tap;
                thr    <= seq_thr;
                trime  <= seq_trime;
                trimo  <= seq_trimo;
                trimx  <= seq_trimx;
                cal    <= seq_cal;
                dcocen <= seq_dcocen;
            end
        end

endmodule
