// ---------------------------------------------------------------------------
// reset_tb.sv  unknown outputs of rx14_ctrl through reset
// ---------------------------------------------------------------------------

`timescale 1ps / 1ps

module reset_tb;

    localparam int HALF_PERIOD  = 286;     // ck1g75, ps
    localparam int IDLE_CYCLES  = 3;       // ck875 cycles before rst
    localparam int RESET_CYCLES = 8;
    localparam int AFTER_CYCLES = 16;
    localparam int LAST_ADDRESS = 6'h3C;
    localparam int OUTPUT_BITS  = 96;

    logic        ck1g75 = 1'b0;
    logic        ck875  = 1'b0;
    logic        rst    = 1'b0;
    logic [7:0]  d      = 8'h00;
    logic        err    = 1'b0;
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

    rx14_ctrl dut (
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
    // Clocks and data
    // -----------------------------------------------------------------------

    // Both clocks change in the same time step, so their rising edges coincide
    always begin
        #HALF_PERIOD;
        ck1g75 = 1'b1;
        ck875  = ~ck875;
        #HALF_PERIOD;
        ck1g75 = 1'b0;
    end

    always @(negedge ck1g75) begin
        d   <= d + 8'h35;
        err <= ~err;
    end

    // -----------------------------------------------------------------------
    // Unknown bits
    // -----------------------------------------------------------------------

    wire  [OUTPUT_BITS-1:0] outputs = {prdata, pready, boost, tap, thr, trime, trimo, trimx,
                                       cal, dcocen, step, status, prbs};
    logic [OUTPUT_BITS-1:0] unknown  = '0;
    logic                   checking = 1'b0;

    task automatic check_outputs;
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown[i] = 1'b1;
    endtask

    // Checked at both ck1g75 edges, away from the ck875 edges
    always @(ck1g75) begin
        #(HALF_PERIOD / 2);
        if (checking) check_outputs();
    end

    // -----------------------------------------------------------------------
    // Bus
    // -----------------------------------------------------------------------

    task automatic read_register(input logic [5:0] address);
        @(negedge ck875);
        psel    = 1'b1;
        penable = 1'b0;
        pwrite  = 1'b0;
        paddr   = address;
        @(negedge ck875);
        penable = 1'b1;
        @(negedge ck875);
        check_outputs();
        psel    = 1'b0;
        penable = 1'b0;
    endtask

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------

    int count;

    initial begin
        repeat (IDLE_CYCLES) @(posedge ck875);

        // Assert between edges and look before the next edge, so that a flop
        // without a reset still shows its power-up value.
        #(HALF_PERIOD / 2);
        rst = 1'b1;
        #1;
        check_outputs();
        checking = 1'b1;
        repeat (RESET_CYCLES) @(posedge ck875);

        #(HALF_PERIOD / 2);
        rst = 1'b0;
        repeat (AFTER_CYCLES) @(posedge ck875);

        for (int address = 0; address <= LAST_ADDRESS; address += 4)
            read_register(6'(address));
        repeat (2) @(posedge ck875);
        checking = 1'b0;

        count = 0;
        for (int i = 0; i < OUTPUT_BITS; i++)
            count += int'(unknown[i]);
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
