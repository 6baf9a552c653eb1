// ---------------------------------------------------------------------------
// seq_smoke_tb.sv  directed sequencer and trim test of rx14_ctrl
// ---------------------------------------------------------------------------

`timescale 1ps / 1ps

module seq_smoke_tb;

    // -----------------------------------------------------------------------
    // Settings
    // -----------------------------------------------------------------------

    parameter int SETTLE_WORDS = 64;       // shortened for simulation

    localparam int HALF_PERIOD = 286;      // ck1g75, ps
    localparam int CAL_WAIT     = 3500;
    localparam int TRIM_STEP    = 2;       // mV a trim code
    localparam int TRIM_TIMEOUT = 8192;    // words a slicer
    localparam int VOTE_LONGEST = 1165;    // 7 x (VOTE + 5) + 1 within the time-out

    // CAL wait and three slicers of 7 x (VOTE + 5) + 1 words at the default vote
    localparam int TRIM_WORDS = CAL_WAIT + 3 * (7 * (1023 + 5) + 1);

    // Slicer offsets (mV) and the codes the search must reach
    localparam int OFFSET_EVEN  = 7;
    localparam int OFFSET_ODD   = -13;
    localparam int OFFSET_ERROR = 21;
    localparam int FINAL_EVEN   = 3;
    localparam int FINAL_ODD    = -7;
    localparam int FINAL_ERROR  = 10;

    // Error slicer model in threshold codes of 0.5 mV: a one sits at LEVEL
    // plus CURSOR - tap mV times the previous bit, with 1 mV a tap code. The
    // error trim leaves RESIDUAL codes of OFFSET_ERROR.
    localparam int LEVEL    = 120;
    localparam int CURSOR   = 20;
    localparam int RESIDUAL = 2 * (OFFSET_ERROR - TRIM_STEP * FINAL_ERROR);

    // -----------------------------------------------------------------------
    // Device
    // -----------------------------------------------------------------------

    logic        ck1g75  = 1'b0;
    logic        ck875   = 1'b0;
    logic        rst     = 1'b1;
    logic [7:0]  d       = '0;
    logic        err     = 1'b0;
    logic        psel    = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite  = 1'b0;
    logic [5:0]  paddr   = '0;
    logic [31:0] pwdata  = '0;

    wire  [31:0] prdata;
    wire         pready;
    wire  [2:0]  boost;
    wire  [5:0]  tap;
    wire  [7:0]  thr;
    wire  [6:0]  trime;
    wire  [6:0]  trimo;
    wire  [6:0]  trimx;
    wire         cal;
    wire         dcocen;
    wire  [2:0]  step;
    wire  [3:0]  status;
    wire  [15:0] prbs;

    rx14_ctrl #(
        .SETTLE_WORDS (SETTLE_WORDS)
    ) dut (
        .ck1g75  (ck1g75),
        .ck875   (ck875),
        .rst     (rst),
        .d       (d),
        .err     (err),
        .psel    (psel),
        .penable (penable),
        .pwrite  (pwrite),
        .paddr   (paddr),
        .pwdata  (pwdata),
        .prdata  (prdata),
        .pready  (pready),
        .boost   (boost),
        .tap     (tap),
        .thr     (thr),
        .trime   (trime),
        .trimo   (trimo),
        .trimx   (trimx),
        .cal     (cal),
        .dcocen  (dcocen),
        .step    (step),
        .status  (status),
        .prbs    (prbs)
    );

    // -----------------------------------------------------------------------
    // Clocks
    // -----------------------------------------------------------------------

    always begin
        #HALF_PERIOD;
        ck1g75 = 1'b1;
        ck875  = ~ck875;
        #HALF_PERIOD;
        ck1g75 = 1'b0;
    end

    // -----------------------------------------------------------------------
    // Lane model
    // -----------------------------------------------------------------------

    int   offset_even  = OFFSET_EVEN;
    int   offset_odd   = OFFSET_ODD;
    int   offset_error = OFFSET_ERROR;
    int   level        = LEVEL;
    logic inject       = 1'b0;

    logic [6:0] pattern  = 7'h7F;
    logic       previous = 1'b0;

    function automatic int signed_code(input logic [6:0] code);
        return int'($signed(code));
    endfunction

    always @(negedge ck1g75) begin
        logic [7:0] bits;
        int         one;

        if (cal) begin
            for (int i = 0; i < 8; i += 2) begin
                bits[i]   = offset_even - TRIM_STEP * signed_code(trime) > 0;
                bits[i+1] = offset_odd - TRIM_STEP * signed_code(trimo) > 0;
            end
            err <= 2 * (offset_error - TRIM_STEP * signed_code(trimx)) > int'(thr);
        end else begin
            for (int i = 0; i < 8; i++) begin
                bits[i] = pattern[6];
                pattern = {pattern[5:0], pattern[6] ^ pattern[5]};
            end
            one = level + 2 * ((CURSOR - int'(tap)) * (previous ? 1 : -1)
                               + offset_error - TRIM_STEP * signed_code(trimx));
            err <= bits[0] && one > int'(thr);
            if (inject) begin
                bits[3] = ~bits[3];
                inject  = 1'b0;
            end
        end
        previous = bits[7];
        d <= bits;
    end

    // -----------------------------------------------------------------------
    // Monitor
    // -----------------------------------------------------------------------

    int   failures   = 0;
    int   cycle      = 0;
    int   cal_change = -100000;
    int   step_start = 0;
    int   step_words [6];
    logic last_cal   = 1'b0;
    logic [2:0]  last_step  = '0;
    logic [20:0] last_codes = '0;
    logic [13:0] last_lms   = '0;
    int   first_trim = -1;
    int   release_cycle;

    task automatic fail(input string message);
        failures++;
        $display("FAIL  cycle %0d  %s", cycle, message);
    endtask

    always @(posedge ck875) begin
        #1;
        cycle++;
        if (step != last_step) begin
            step_words[last_step] = cycle - step_start;
            step_start = cycle;
        end
        if (cal != last_cal)
            cal_change = cycle;
        // A code may change with CAL but not in the wait after it
        if ({trime, trimo, trimx} != last_codes && step == 3'd2 && first_trim < 0)
            first_trim = cycle - cal_change;
        if ({trime, trimo, trimx, tap, thr} != {last_codes, last_lms} &&
            cycle != cal_change && cycle - cal_change < CAL_WAIT)
            fail($sformatf("codes moved %0d words after CAL changed", cycle - cal_change));
        last_step  = step;
        last_cal   = cal;
        last_codes = {trime, trimo, trimx};
        last_lms   = {tap, thr};
    end

    // -----------------------------------------------------------------------
    // Bus
    // -----------------------------------------------------------------------

    task automatic write_register(input logic [5:0] address, input logic [31:0] value);
        @(negedge ck875);
        psel    = 1'b1;
        penable = 1'b0;
        pwrite  = 1'b1;
        paddr   = address;
        pwdata  = value;
        @(negedge ck875);
        penable = 1'b1;
        @(negedge ck875);
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = 1'b0;
    endtask

    task automatic read_register(input logic [5:0] address, output logic [31:0] value);
        @(negedge ck875);
        psel    = 1'b1;
        penable = 1'b0;
        pwrite  = 1'b0;
        paddr   = address;
        @(negedge ck875);
        penable = 1'b1;
        @(posedge ck875);
        value = prdata;
        @(negedge ck875);
        psel    = 1'b0;
        penable = 1'b0;
    endtask

    task automatic wait_step(input logic [2:0] target, input int limit);
        int waited = 0;
        while (step != target && waited < limit) begin
            @(posedge ck875);
            waited++;
        end
        if (step != target)
            fail($sformatf("step %0d not reached, step %0d status %0d", target, step, status));
    endtask

    task automatic expect_value(input string name, input int got, input int low,
                                input int high);
        if (got < low || got > high)
            fail($sformatf("%s = %0d, expected %0d to %0d", name, got, low, high));
        else
            $display("pass  %s = %0d", name, got);
    endtask

    // -----------------------------------------------------------------------
    // Cases
    // -----------------------------------------------------------------------

    logic [31:0] value;
    logic [15:0] first_word;

    initial begin
        repeat (4) @(posedge ck875);
        #(HALF_PERIOD / 2);
        rst           = 1'b0;
        release_cycle = cycle;

        // PRBS generator, seed 0x7F and bit 0 first
        first_word = 16'h207F;
        for (int i = 0; i < 8 && prbs == 16'd0; i++) begin
            @(posedge ck875);
            #1;
        end
        expect_value("prbs first word matches", int'(prbs == first_word), 1, 1);

        // Normal bring-up
        write_register(6'h08, {8'd0, 8'd104, 2'd0, 6'd16, 5'd0, 3'd5});
        wait_step(3'd2, 1000);
        // Two synchroniser flops, 16 words of RESET and the output flop
        expect_value("RESET words after release", step_words[0] - release_cycle, 19, 19);
        expect_value("SETTLE words", step_words[1], SETTLE_WORDS, SETTLE_WORDS);
        wait_step(3'd3, 3 * TRIM_TIMEOUT + CAL_WAIT);
        expect_value("TRIM words", step_words[2], TRIM_WORDS, TRIM_WORDS + 4);
        expect_value("first trim change after CAL", first_trim, CAL_WAIT, CAL_WAIT + 1100);
        expect_value("trime", signed_code(trime), FINAL_EVEN, FINAL_EVEN);
        expect_value("trimo", signed_code(trimo), FINAL_ODD, FINAL_ODD);
        expect_value("trimx", signed_code(trimx), FINAL_ERROR, FINAL_ERROR);
        @(posedge ck875);
        #1;
        expect_value("boost from MODEL", int'(boost), 5, 5);
        wait_step(3'd4, 65536);
        expect_value("EQUALIZE words", step_words[3], 3600, 65536);
        expect_value("status after EQUALIZE", int'(status), 0, 0);
        expect_value("thr", int'(thr), LEVEL + RESIDUAL - 2, LEVEL + RESIDUAL + 2);
        expect_value("tap", int'(tap), CURSOR - 4, CURSOR + 4);
        read_register(6'h04, value);
        expect_value("STATUS error-trim limit clear", int'(value[10]), 0, 0);

        // Checker
        write_register(6'h30, 32'h1);
        repeat (200) @(posedge ck875);
        read_register(6'h28, value);
        expect_value("ERRCNT clean", int'(value), 0, 0);
        read_register(6'h2C, value);
        expect_value("BITCNT counting", int'(value), 16 * 200, 16 * 210);
        @(negedge ck1g75);
        inject = 1'b1;
        repeat (20) @(posedge ck875);
        read_register(6'h28, value);
        expect_value("ERRCNT one flipped bit", int'(value), 3, 3);

        // Override and halt
        write_register(6'h0C, {6'd0, 1'b1, 1'b0, 8'd200, 2'd0, 6'd12, 5'd0, 3'd3});
        write_register(6'h10, {9'd0, 7'h40, 1'd0, 7'd63, 1'd0, 7'h7F});
        write_register(6'h00, 32'h4);
        repeat (2) @(posedge ck875);
        #1;
        expect_value("override codes", int'({boost, tap, thr, trime, trimo, trimx, cal, dcocen}
                                          == {3'd3, 6'd12, 8'd200, 7'h7F, 7'd63, 7'h40, 1'b0, 1'b1}),
                     1, 1);
        read_register(6'h14, value);
        expect_value("CODES as driven", int'(value == 32'h02C8_0C03), 1, 1);
        read_register(6'h18, value);
        expect_value("TRIMS as driven", int'(value == 32'h0040_3F7F), 1, 1);
        write_register(6'h00, 32'h1);
        repeat (2) @(posedge ck875);
        #1;
        expect_value("halt step", int'(step), 5, 5);
        expect_value("halt status", int'(status), 6, 6);
        read_register(6'h04, value);
        expect_value("STATUS register", int'(value[7:0]), 8'h65, 8'h65);

        // Data trim at its limit
        offset_even = 200;
        write_register(6'h00, 32'h2);
        wait_step(3'd0, 10);
        wait_step(3'd5, 2 * SETTLE_WORDS + CAL_WAIT + TRIM_TIMEOUT);
        expect_value("limit status", int'(status), 2, 2);
        expect_value("limit trime", signed_code(trime), 63, 63);
        offset_even = OFFSET_EVEN;

        // Error trim at its limit: reported, and the threshold takes the rest
        offset_error = -150;
        write_register(6'h00, 32'h2);
        wait_step(3'd0, 10);
        wait_step(3'd3, 2 * SETTLE_WORDS + CAL_WAIT + 3 * TRIM_TIMEOUT);
        expect_value("error limit trimx", signed_code(trimx), -64, -64);
        read_register(6'h04, value);
        expect_value("STATUS error-trim limit in EQUALIZE", int'(value[10]), 1, 1);
        wait_step(3'd4, 65536);
        expect_value("error limit status", int'(status), 0, 0);
        // -150 mV against the trim's +128 mV leaves -22 mV, 44 codes
        expect_value("error limit thr", int'(thr), LEVEL - 44 - 2, LEVEL - 44 + 2);
        read_register(6'h04, value);
        expect_value("STATUS error-trim limit in CHECK", int'(value[10]), 1, 1);
        write_register(6'h00, 32'h2);
        wait_step(3'd1, 40);
        read_register(6'h04, value);
        expect_value("STATUS error-trim limit after restart", int'(value[10]), 0, 0);
        offset_error = OFFSET_ERROR;

        // Longest vote that ends within the time-out, then one word more
        write_register(6'h24, VOTE_LONGEST);
        write_register(6'h00, 32'h2);
        wait_step(3'd0, 10);
        wait_step(3'd4, 2 * SETTLE_WORDS + CAL_WAIT + 3 * TRIM_TIMEOUT + 65536);
        expect_value("longest vote status", int'(status), 0, 0);
        write_register(6'h24, VOTE_LONGEST + 1);
        write_register(6'h00, 32'h2);
        wait_step(3'd0, 10);
        wait_step(3'd5, 2 * SETTLE_WORDS + CAL_WAIT + TRIM_TIMEOUT + 10);
        expect_value("vote too long status", int'(status), 1, 1);
        expect_value("vote too long TRIM words", step_words[2], CAL_WAIT + TRIM_TIMEOUT,
                     CAL_WAIT + TRIM_TIMEOUT + 1);
        write_register(6'h24, 1023);

        // Threshold pinned high, EQUALIZE runs out of time
        level = 360;
        write_register(6'h00, 32'h2);
        wait_step(3'd0, 10);
        wait_step(3'd3, 2 * SETTLE_WORDS + CAL_WAIT + 3 * TRIM_TIMEOUT);
        wait_step(3'd5, 65536 + 10);
        expect_value("time-out status", int'(status), 3, 3);
        expect_value("time-out EQUALIZE words", step_words[3], 65536, 65536);
        expect_value("pinned thr", int'(thr), 255, 255);

        $display("smoke_failures = %0d", failures);
        $finish;
    end

endmodule
