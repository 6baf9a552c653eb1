// ---------------------------------------------------------------------------
// rx14_regs.sv  APB-style register block
// ---------------------------------------------------------------------------

module rx14_regs (
    input  logic        clk,
    input  logic        rst_n,

    // bus
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [5:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,

    // control
    output logic        halt,
    output logic        restart,
    output logic        override,
    output logic [2:0]  model_boost,
    output logic [5:0]  model_tap,
    output logic [7:0]  model_thr,
    output logic [2:0]  ovr_boost,
    output logic [5:0]  ovr_tap,
    output logic [7:0]  ovr_thr,
    output logic        ovr_cal,
    output logic        ovr_dcocen,
    output logic [6:0]  ovr_trime,
    output logic [6:0]  ovr_trimo,
    output logic [6:0]  ovr_trimx,
    output logic [3:0]  thr_shift,
    output logic [3:0]  tap_shift,
    output logic [7:0]  reversals,
    output logic [15:0] both_words,
    output logic [11:0] vote_words,
    output logic        check_clear,

    // state
    input  logic [2:0]  step,
    input  logic [3:0]  status,
    input  logic [1:0]  slicer,
    input  logic        error_limit,
    input  logic [2:0]  boost,
    input  logic [5:0]  tap,
    input  logic [7:0]  thr,
    input  logic        cal,
    input  logic        dcocen,
    input  logic [6:0]  trime,
    input  logic [6:0]  trimo,
    input  logic [6:0]  trimx,
    input  logic [31:0] error_count,
    input  logic [31:0] bit_count
);

    // -----------------------------------------------------------------------
    // Map
    // -----------------------------------------------------------------------

    localparam logic [3:0] CTRL    = 4'h0;    // 0x00
    localparam logic [3:0] STATUS  = 4'h1;    // 0x04
    localparam logic [3:0] MODEL   = 4'h2;    // 0x08
    localparam logic [3:0] OVR     = 4'h3;    // 0x0C
    localparam logic [3:0] OVRTRIM = 4'h4;    // 0x10
    localparam logic [3:0] CODES   = 4'h5;    // 0x14
    localparam logic [3:0] TRIMS   = 4'h6;    // 0x18
    localparam logic [3:0] LMS     = 4'h7;    // 0x1C
    localparam logic [3:0] BOTH    = 4'h8;    // 0x20
    localparam logic [3:0] VOTE    = 4'h9;    // 0x24
    localparam logic [3:0] ERRCNT  = 4'hA;    // 0x28
    localparam logic [3:0] BITCNT  = 4'hB;    // 0x2C
    localparam logic [3:0] CHKCTL  = 4'hC;    // 0x30

    localparam logic [3:0]  THR_SHIFT_RESET = 4'd2;
    localparam logic [3:0]  TAP_SHIFT_RESET = 4'd3;
    localparam logic [7:0]  REVERSALS_RESET = 8'd6;
    localparam logic [15:0] BOTH_RESET      = 16'd6000;
    localparam logic [11:0] VOTE_RESET      = 12'd1023;

    logic [3:0] index;
    logic       write;

    assign index = paddr[5:2];
    assign write = psel && penable && pwrite;

    // Byte-lane bits of the address and unused data bits
    logic unused_bus;
    assign unused_bus = &{1'b0, paddr[1:0], pwdata[31:26]};

    // -----------------------------------------------------------------------
    // Writes
    // -----------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            halt        <= 1'b0;
            restart     <= 1'b0;
            override    <= 1'b0;
            model_boost <= '0;
            model_tap   <= '0;
            model_thr   <= '0;
            ovr_boost   <= '0;
            ovr_tap     <= '0;
            ovr_thr     <= '0;
            ovr_cal     <= 1'b0;
            ovr_dcocen  <= 1'b0;
            ovr_trime   <= '0;
            ovr_trimo   <= '0;
            ovr_trimx   <= '0;
            thr_shift   <= THR_SHIFT_RESET;
            tap_shift   <= TAP_SHIFT_RESET;
            reversals   <= REVERSALS_RESET;
            both_words  <= BOTH_RESET;
            vote_words  <= VOTE_RESET;
        end else begin
            restart     <= write && index == CTRL && pwdata[1];

            if (write)
                case (index)
                    CTRL: begin
                        halt     <= pwdata[0];
                        override <= pwdata[2];
                    end
                    MODEL: begin
                        model_boost <= pwdata[2:0];
                        model_tap   <= pwdata[13:8];
                        model_thr   <= pwdata[23:16];
                    end
                    OVR: begin
                        ovr_boost  <= pwdata[2:0];
                        ovr_tap    <= pwdata[13:8];
                        ovr_thr    <= pwdata[23:16];
                        ovr_cal    <= pwdata[24];
                        ovr_dcocen <= pwdata[25];
                    end
                    OVRTRIM: begin
                        ovr_trime <= pwdata[6:0];
                        ovr_trimo <= pwdata[14:8];
                        ovr_trimx <= pwdata[22:16];
                    end
                    LMS: begin
                        thr_shift <= pwdata[3:0];
                        tap_shift <= pwdata[11:8];
                        reversals <= pwdata[23:16];
                    end
                    BOTH:    both_words <= pwdata[15:0];
                    VOTE:    vote_words <= pwdata[11:0];
                    default: ;
                endcase
        end

    // The counters clear on the edge that ends the write, so a read that
    // follows it sees zero.
    assign check_clear = write && index == CHKCTL && pwdata[0];

    // -----------------------------------------------------------------------
    // Reads
    // -----------------------------------------------------------------------

    logic [31:0] read_data;

    always_comb
        case (index)
            CTRL:    read_data = {29'd0, override, 1'b0, halt};
            STATUS:  read_data = {21'd0, error_limit, slicer, status, 1'b0, step};
            MODEL:   read_data = {8'd0, model_thr, 2'd0, model_tap, 5'd0, model_boost};
            OVR:     read_data = {6'd0, ovr_dcocen, ovr_cal, ovr_thr, 2'd0, ovr_tap, 5'd0,
                                  ovr_boost};
            OVRTRIM: read_data = {9'd0, ovr_trimx, 1'd0, ovr_trimo, 1'd0, ovr_trime};
            CODES:   read_data = {6'd0, dcocen, cal, thr, 2'd0, tap, 5'd0, boost};
            TRIMS:   read_data = {9'd0, trimx, 1'd0, trimo, 1'd0, trime};
            LMS:     read_data = {8'd0, reversals, 4'd0, tap_shift, 4'd0, thr_shift};
            BOTH:    read_data = {16'd0, both_words};
            VOTE:    read_data = {20'd0, vote_words};
            ERRCNT:  read_data = error_count;
            BITCNT:  read_data = bit_count;
            default: read_data = '0;
        endcase

    // Data is loaded in the setup phase, so it is valid through the access
    // phase with pready tied high, and loaded again there so that it holds
    // after the transfer.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)                prdata <= '0;
        else if (psel && !pwrite)  prdata <= read_data;

endmodule
