// ---------------------------------------------------------------------------
// rx14_tb.sv  Logic testbench closed around the receiver model
// ---------------------------------------------------------------------------

module rx14_tb (
    input  logic        ck1g75,
    input  logic        ck875,
    input  logic        rst,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [5:0]  paddr,
    input  logic [31:0] pwdata,
    input  logic        inject,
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
    output logic [15:0] prbs,
    output int          words,
    output int          model_words,
    output int          alarms,
    output logic        model_fault
);

    localparam int         SETTLE_WORDS = 1 << 19;
    localparam int         CAL_WAIT     = 3500;
    localparam logic [2:0] STEP_RESET   = 3'd0;
    localparam logic [2:0] STEP_SETTLE  = 3'd1;
    localparam logic [2:0] STEP_TRIM    = 3'd2;
    localparam logic [2:0] STEP_STOP    = 3'd5;

    // -----------------------------------------------------------------------
    // Model word entry
    // -----------------------------------------------------------------------

    import "DPI-C" function chandle bench_model();
    import "DPI-C" function real bench_phase();
    import "DPI-C" function int rx14_word_codes(input chandle handle, input int boost,
        input int tap, input int thr, input int trim_even, input int trim_odd,
        input int trim_error, input int cal, input real phase_s);
    import "DPI-C" function int rx14_word_next(input chandle handle, output int data,
                                               output int err);
    import "DPI-C" function string rx14_last_error();

    // -----------------------------------------------------------------------
    // Logic
    // -----------------------------------------------------------------------

    logic [7:0] d   = '0;
    logic       err = 1'b0;

    rx14_ctrl dut (
        .ck1g75 (ck1g75),
        .ck875  (ck875),
        .rst    (rst),
        .d      (d),
        .err    (err),
        .psel   (psel),
        .penable(penable),
        .pwrite (pwrite),
        .paddr  (paddr),
        .pwdata (pwdata),
        .prdata (prdata),
        .pready (pready),
        .boost  (boost),
        .tap    (tap),
        .thr    (thr),
        .trime  (trime),
        .trimo  (trimo),
        .trimx  (trimx),
        .cal    (cal),
        .dcocen (dcocen),
        .step   (step),
        .status (status),
        .prbs   (prbs)
    );

    // -----------------------------------------------------------------------
    // Lane: one model word a ck1g75 cycle
    // -----------------------------------------------------------------------
    // D and ERR change on the falling edge, half a period from the capture.
    // Through RESET and SETTLE the logic reads no data, so the transmitted
    // PRBS7 bits go straight to D there and the model is not run. The model
    // takes the logic's codes before each word in which they have changed.

    logic [6:0]  pattern       = 7'h7F;
    logic [38:0] applied       = '0;
    logic        applied_valid = 1'b0;
    logic        inject_seen   = 1'b0;
    int          word_count    = 0;
    logic        refused       = 1'b0;

    assign model_words = word_count;
    assign model_fault = refused;

    always @(negedge ck1g75) begin
        chandle      handle;
        int          data;
        int          sample;
        logic [38:0] codes;
        logic [7:0]  word;

        handle = bench_model();
        codes  = {boost, tap, thr, trime, trimo, trimx, cal};
        if (handle != null && !refused && (!applied_valid || codes != applied)) begin
            if (rx14_word_codes(handle, int'(boost), int'(tap), int'(thr),
                                int'($signed(trime)), int'($signed(trimo)),
                                int'($signed(trimx)), int'(cal), bench_phase()) != 0) begin
                $display("fail: model refused the codes at word %0d: %s", words,
                         rx14_last_error());
                refused = 1'b1;
            end
            applied       = codes;
            applied_valid = 1'b1;
        end

        // After a refusal the model is left alone and the case fails
        if (handle == null || refused || step == STEP_RESET || step == STEP_SETTLE) begin
            for (int bit_index = 0; bit_index < 8; bit_index++) begin
                word[bit_index] = pattern[6];
                pattern         = {pattern[5:0], pattern[6] ^ pattern[5]};
            end
            sample = 0;
        end else begin
            if (rx14_word_next(handle, data, sample) != 0) begin
                $display("fail: model word at word %0d: %s", words, rx14_last_error());
                refused = 1'b1;
            end
            word        = data[7:0];
            word_count  = word_count + 1;
        end

        // One flipped bit for each change of inject
        if (inject != inject_seen) begin
            word[0]     = ~word[0];
            inject_seen = inject;
        end
        d   <= word;
        err <= sample[0];
    end

    // -----------------------------------------------------------------------
    // Assertions on the outputs, sampled at every ck875 edge
    // -----------------------------------------------------------------------
    // SETTLE: from the end of RESET to the first rise of cal at least 2^19
    // words, with dcocen high. CAL wait: no trim, tap or threshold change
    // within CAL_WAIT words after a change of cal. A change on the same edge
    // as cal is allowed. TRIM runs with cal high and tap and threshold at 0.

    int          since_reset  = 0;
    int          since_cal    = CAL_WAIT;
    int          alarm_count  = 0;
    logic        cal_before   = 1'b0;
    logic        cal_risen    = 1'b0;
    logic [34:0] codes_before = '0;
    logic [6:0]  prbs_history = '0;
    logic        prbs_primed  = 1'b0;

    assign alarms = alarm_count;

    function automatic logic prbs_ok(input logic [15:0] word, input logic [6:0] history);
        logic [22:0] stream;
        stream = {word, history};
        for (int i = 0; i < 16; i++)
            if (stream[i + 7] != (stream[i + 1] ^ stream[i]))
                return 1'b0;
        return 1'b1;
    endfunction

    always @(posedge ck875 or posedge rst) begin
        int found;

        found = 0;
        if (rst) begin
            words        <= 0;
            since_reset  <= 0;
            since_cal    <= CAL_WAIT;
            cal_before   <= 1'b0;
            cal_risen    <= 1'b0;
            codes_before <= '0;
            prbs_primed  <= 1'b0;
            prbs_history <= '0;
        end else begin
            words <= words + 1;

            // SETTLE count and offset loop
            since_reset <= step == STEP_RESET ? 0 : since_reset + 1;
            if (step == STEP_RESET)
                cal_risen <= 1'b0;
            if (step == STEP_SETTLE && (!dcocen || cal)) begin
                $display("fail: SETTLE with dcocen %0d and cal %0d at word %0d", dcocen, cal, words);
                found++;
            end
            if (cal && !cal_before && !cal_risen && step != STEP_RESET) begin
                cal_risen <= 1'b1;
                if (since_reset < SETTLE_WORDS) begin
                    $display("fail: cal rose %0d words after RESET, fewer than 2^19, at word %0d",
                             since_reset, words);
                    found++;
                end
            end

            // CAL wait
            since_cal    <= cal != cal_before ? 1 : (since_cal < CAL_WAIT ? since_cal + 1 : since_cal);
            cal_before   <= cal;
            codes_before <= {tap, thr, trime, trimo, trimx};
            if (cal == cal_before && since_cal < CAL_WAIT
                && {tap, thr, trime, trimo, trimx} != codes_before) begin
                $display("fail: code change %0d words after a change of cal, at word %0d",
                         since_cal, words);
                found++;
            end

            // TRIM conditions
            if (step == STEP_TRIM && (!cal || tap != 0 || thr != 0)) begin
                $display("fail: TRIM with cal %0d, tap %0d, thr %0d at word %0d", cal, tap, thr, words);
                found++;
            end

            // A failure status only in STOP
            if (status != 0 && step != STEP_STOP) begin
                $display("fail: status %0d in step %0d at word %0d", status, step, words);
                found++;
            end

            // PRBS7 generator, x^7 + x^6 + 1 as the model transmits it
            if (prbs_primed && !prbs_ok(prbs, prbs_history)) begin
                $display("fail: PRBS7 generator word %04h breaks the sequence at word %0d", prbs, words);
                found++;
            end
            prbs_history <= prbs[15:9];
            prbs_primed  <= prbs != '0;
        end
        alarm_count <= alarm_count + found;
    end

endmodule
