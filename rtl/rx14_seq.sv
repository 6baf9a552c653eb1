// ---------------------------------------------------------------------------
// rx14_seq.sv  lane bring-up sequencer
// ---------------------------------------------------------------------------

module rx14_seq #(
    parameter int unsigned SETTLE_WORDS = 1 << 19    // other values for simulation only
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       halt,
    input  logic       restart,
    input  logic [2:0] model_boost,

    // trim search
    output logic       trim_clear,
    output logic       trim_run,
    output logic       trim_start,
    output logic [1:0] trim_slicer,
    input  logic       trim_done,
    input  logic       trim_limit,

    // LMS
    output logic       lms_clear,
    output logic       lms_load,
    output logic       lms_run,
    input  logic       lms_converged,
    input  logic [5:0] tap,
    input  logic [7:0] thr,

    // state and codes
    output logic [2:0] step,
    output logic [3:0] status,
    output logic       error_limit,
    output logic [2:0] boost,
    output logic       cal,
    output logic       dcocen,
    output logic       check_enable
);

    // -----------------------------------------------------------------------
    // Counts
    // -----------------------------------------------------------------------

    // A slicer's search ends 7 x (VOTE + 5) + 1 words after its start, so
    // VOTE of 1165 words or fewer ends within the trim time-out.
    localparam int unsigned RESET_WORDS      = 16;
    localparam int unsigned CAL_WAIT         = 3500;
    localparam int unsigned TRIM_TIMEOUT     = 8192;
    localparam int unsigned EQUALIZE_TIMEOUT = 65536;

    localparam int COUNT_BITS = 20;

    localparam logic [COUNT_BITS-1:0] RESET_LAST    = COUNT_BITS'(RESET_WORDS - 1);
    localparam logic [COUNT_BITS-1:0] SETTLE_LAST   = COUNT_BITS'(SETTLE_WORDS - 1);
    localparam logic [COUNT_BITS-1:0] CAL_LAST      = COUNT_BITS'(CAL_WAIT - 1);
    localparam logic [COUNT_BITS-1:0] CAL_WORDS     = COUNT_BITS'(CAL_WAIT);
    localparam logic [COUNT_BITS-1:0] TRIM_LAST     = COUNT_BITS'(TRIM_TIMEOUT - 1);
    localparam logic [COUNT_BITS-1:0] EQUALIZE_LAST = COUNT_BITS'(EQUALIZE_TIMEOUT - 1);

    // -----------------------------------------------------------------------
    // Steps and status codes
    // -----------------------------------------------------------------------

    localparam logic [2:0] RESET    = 3'd0;
    localparam logic [2:0] SETTLE   = 3'd1;
    localparam logic [2:0] TRIM     = 3'd2;
    localparam logic [2:0] EQUALIZE = 3'd3;
    localparam logic [2:0] CHECK    = 3'd4;
    localparam logic [2:0] STOP     = 3'd5;

    localparam logic [3:0] RUNNING           = 4'd0;
    localparam logic [3:0] TRIM_TIME_OUT     = 4'd1;
    localparam logic [3:0] TRIM_LIMIT        = 4'd2;
    localparam logic [3:0] EQUALIZE_TIME_OUT = 4'd3;
    localparam logic [3:0] THR_LIMIT         = 4'd4;
    localparam logic [3:0] TAP_LIMIT         = 4'd5;
    localparam logic [3:0] HALTED            = 4'd6;

    localparam logic [1:0] ERROR_SLICER = 2'd2;

    // -----------------------------------------------------------------------
    // Next state
    // -----------------------------------------------------------------------

    logic [COUNT_BITS-1:0] count;
    logic                  waiting;
    logic [2:0]            step_next;
    logic [3:0]            status_next;
    logic [COUNT_BITS-1:0] count_next;
    logic                  waiting_next;
    logic [1:0]            slicer_next;
    logic                  start_next;
    logic                  error_limit_next;

    always_comb begin
        step_next        = step;
        status_next      = status;
        count_next       = count + COUNT_BITS'(1);
        waiting_next     = waiting;
        slicer_next      = trim_slicer;
        start_next       = 1'b0;
        error_limit_next = error_limit;

        if (restart) begin
            step_next        = RESET;
            status_next      = RUNNING;
            count_next       = '0;
            slicer_next      = '0;
            error_limit_next = 1'b0;
        end else if (halt && step != STOP) begin
            step_next   = STOP;
            status_next = HALTED;
        end else
            case (step)
                RESET:
                    if (count == RESET_LAST) begin
                        step_next  = SETTLE;
                        count_next = '0;
                    end

                SETTLE:
                    if (count == SETTLE_LAST) begin
                        step_next    = TRIM;
                        count_next   = '0;
                        waiting_next = 1'b1;
                        slicer_next  = '0;
                    end

                TRIM:
                    if (waiting) begin
                        if (count == CAL_LAST) begin
                            waiting_next = 1'b0;
                            count_next   = '0;
                            start_next   = 1'b1;
                        end
                    end else if (trim_done) begin
                        count_next = '0;
                        // The threshold LMS absorbs the error slicer's
                        // offset, so its trim at a limit is only reported.
                        if (trim_slicer == ERROR_SLICER) begin
                            step_next        = EQUALIZE;
                            error_limit_next = trim_limit;
                        end else if (trim_limit) begin
                            step_next   = STOP;
                            status_next = TRIM_LIMIT;
                        end else begin
                            slicer_next = trim_slicer + 2'd1;
                            start_next  = 1'b1;
                        end
                    end else if (count == TRIM_LAST) begin
                        step_next   = STOP;
                        status_next = TRIM_TIME_OUT;
                    end

                EQUALIZE:
                    if (lms_converged) begin
                        step_next = CHECK;
                        if (thr == 8'd0 || thr == 8'd255) begin
                            step_next   = STOP;
                            status_next = THR_LIMIT;
                        end else if (tap == 6'd63) begin
                            step_next   = STOP;
                            status_next = TAP_LIMIT;
                        end
                    end else if (count == EQUALIZE_LAST) begin
                        step_next   = STOP;
                        status_next = EQUALIZE_TIME_OUT;
                    end

                default: ;
            endcase

        // No count in CHECK and STOP
        if (step_next == CHECK || step_next == STOP)
            count_next = '0;
    end

    // -----------------------------------------------------------------------
    // State and codes
    // -----------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            step        <= RESET;
            status      <= RUNNING;
            count       <= '0;
            waiting     <= 1'b0;
            trim_slicer <= '0;
            trim_start  <= 1'b0;
            error_limit <= 1'b0;
            boost       <= '0;
            cal         <= 1'b0;
            dcocen      <= 1'b0;
        end else begin
            step        <= step_next;
            status      <= status_next;
            count       <= count_next;
            waiting     <= waiting_next;
            trim_slicer <= slicer_next;
            trim_start  <= start_next;
            error_limit <= error_limit_next;

            // Codes follow the step entered and hold in STOP
            case (step_next)
                RESET: begin
                    boost  <= '0;
                    cal    <= 1'b0;
                    dcocen <= 1'b0;
                end
                SETTLE: begin
                    cal    <= 1'b0;
                    dcocen <= 1'b1;
                end
                TRIM: begin
                    cal    <= 1'b1;
                    dcocen <= 1'b1;
                end
                EQUALIZE:
                    if (step != EQUALIZE) begin
                        boost  <= model_boost;
                        cal    <= 1'b0;
                        dcocen <= 1'b1;
                    end
                default: ;
            endcase
        end

    // -----------------------------------------------------------------------
    // Block controls
    // -----------------------------------------------------------------------

    // Clears act on the edge that enters RESET, with the CAL change
    assign trim_clear   = step_next == RESET;
    assign trim_run     = step == TRIM && step_next == TRIM;
    assign lms_clear    = step_next == RESET;
    assign lms_load     = step_next == EQUALIZE && step != EQUALIZE;
    assign lms_run      = step == EQUALIZE && step_next == EQUALIZE && count >= CAL_WORDS;
    assign check_enable = step == CHECK;

endmodule
