// ---------------------------------------------------------------------------
// rx14_trim.sv  slicer offset trim by successive approximation
// ---------------------------------------------------------------------------

module rx14_trim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        run,
    input  logic        start,
    input  logic [1:0]  slicer,
    input  logic [11:0] vote_words,
    input  logic [15:0] word,
    input  logic [1:0]  errors,
    output logic [6:0]  trime,
    output logic [6:0]  trimo,
    output logic [6:0]  trimx,
    output logic        done,
    output logic        limit
);

    localparam int unsigned HOLD_WORDS = 4;

    localparam logic [1:0] EVEN  = 2'd0;
    localparam logic [1:0] ODD   = 2'd1;
    localparam logic [1:0] ERROR = 2'd2;

    localparam logic [6:0] MIDDLE = 7'b1000000;

    typedef enum logic [1:0] {IDLE, HOLD, VOTE} state_t;

    // -----------------------------------------------------------------------
    // Vote
    // -----------------------------------------------------------------------

    // Each sample adds +1 for a one and -1 for a zero
    function automatic logic signed [5:0] balance_of(input logic [7:0] samples,
                                                     input int count);
        logic signed [5:0] sum;
        sum = 6'(-count);
        for (int i = 0; i < 8; i++)
            if (i < count && samples[i]) sum = sum + 6'sd2;
        return sum;
    endfunction

    logic [1:0]        target;
    logic [7:0]        even_bits;
    logic [7:0]        odd_bits;
    logic signed [5:0] delta;

    assign even_bits = {word[14], word[12], word[10], word[8], word[6], word[4], word[2], word[0]};
    assign odd_bits  = {word[15], word[13], word[11], word[9], word[7], word[5], word[3], word[1]};

    always_comb
        case (target)
            EVEN:    delta = balance_of(even_bits, 8);
            ODD:     delta = balance_of(odd_bits, 8);
            ERROR:   delta = balance_of({6'd0, errors}, 2);
            default: delta = '0;
        endcase

    // -----------------------------------------------------------------------
    // Search
    // -----------------------------------------------------------------------

    // Codes are searched in offset binary (code + 64) and driven in two's
    // complement, which differ in the MSB alone.
    state_t             state;
    logic [2:0]         position;
    logic [6:0]         trial;
    logic [11:0]        count;
    logic signed [15:0] balance;
    logic [6:0]         result;
    logic [6:0]         next_trial;

    // A higher code raises the trip point, so a trial that still reads more
    // ones than zeros keeps its bit.
    always_comb begin
        result     = balance > 0 ? trial : trial & ~(7'd1 << position);
        next_trial = position == 3'd0 ? result : result | (7'd1 << (position - 3'd1));
    end

    // Code load
    logic       load;
    logic [1:0] load_slicer;
    logic [6:0] load_code;

    always_comb begin
        load        = 1'b0;
        load_slicer = target;
        load_code   = next_trial;
        if (run && start) begin
            load        = 1'b1;
            load_slicer = slicer;
            load_code   = MIDDLE;
        end else if (run && state == VOTE && count >= vote_words)
            load = 1'b1;
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            trime <= '0;
            trimo <= '0;
            trimx <= '0;
        end else if (clear) begin
            trime <= '0;
            trimo <= '0;
            trimx <= '0;
        end else if (load)
            case (load_slicer)
                EVEN:    trime <= load_code ^ MIDDLE;
                ODD:     trimo <= load_code ^ MIDDLE;
                default: trimx <= load_code ^ MIDDLE;
            endcase

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state    <= IDLE;
            target   <= EVEN;
            position <= '0;
            count    <= '0;
            done     <= 1'b0;
            limit    <= 1'b0;
        end else if (clear) begin
            state    <= IDLE;
            target   <= EVEN;
            position <= '0;
            count    <= '0;
            done     <= 1'b0;
            limit    <= 1'b0;
        end else begin
            done <= 1'b0;
            if (run)
                if (start) begin
                    state    <= HOLD;
                    target   <= slicer;
                    position <= 3'd6;
                    count    <= '0;
                    limit    <= 1'b0;
                end else
                    case (state)
                        HOLD:
                            if (count == 12'(HOLD_WORDS - 1)) begin
                                state <= VOTE;
                                count <= '0;
                            end else
                                count <= count + 12'd1;

                        VOTE:
                            if (count >= vote_words) begin
                                count <= '0;
                                if (position == 3'd0) begin
                                    state <= IDLE;
                                    done  <= 1'b1;
                                    limit <= result == 7'd0 || result == 7'd127;
                                end else begin
                                    state    <= HOLD;
                                    position <= position - 3'd1;
                                end
                            end else
                                count <= count + 12'd1;

                        default: ;
                    endcase
        end

    // The trial code and the vote have no reset: a start loads the first,
    // and the hold ahead of every vote clears the second.
    always_ff @(posedge clk)
        if (run)
            if (start)
                trial <= MIDDLE;
            else if (state == HOLD)
                balance <= '0;
            else if (state == VOTE)
                if (count >= vote_words)
                    trial <= next_trial;
                else
                    balance <= balance + 16'(delta);

endmodule
