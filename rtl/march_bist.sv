// March C- self-test controller for the heath-clamp macro. After start it runs
// the six elements {w0; up r0 w1; up r1 w0; down r0 w1; down r1 w0; r0} over the
// 16 words, one operation a clock with all-zero and all-one words, and drives
// CS, WE, A and D straight from flip-flops. Each read is compared with its
// expected word at the second edge after its launch, when Q has settled, and
// the first failing address is kept; done rises with the last compare.

`timescale 1ns/1ps

module march_bist (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    output logic        cs,
    output logic        we,
    output logic [3:0]  addr,
    output logic [15:0] wdata,
    input  logic [15:0] q,
    output logic        busy,
    output logic        done,
    output logic        fail,
    output logic [3:0]  fail_addr
);

    localparam logic [2:0] FIRST_ELEMENT = 3'd0;
    localparam logic [2:0] LAST_ELEMENT  = 3'd5;
    localparam logic [3:0] TOP_WORD      = 4'd15;

    typedef enum logic [2:0] {IDLE, RUN, DRAIN, LAST_COMPARE, FINISHED} state_t;

    state_t     state;
    logic [2:0] element;
    logic [3:0] word;
    logic       second;
    logic       data_one;

    logic       check_read;
    logic       check_one;
    logic [3:0] check_word;

    function automatic logic descending(input logic [2:0] index);
        return index == 3'd3 || index == 3'd4;
    endfunction

    // Operation at the counters
    logic read_op, pattern, two_ops, last_word;

    always_comb begin
        two_ops = element != FIRST_ELEMENT && element != LAST_ELEMENT;
        read_op = element == LAST_ELEMENT || (two_ops && !second);
        case (element)
            3'd1, 3'd3: pattern = second;
            3'd2, 3'd4: pattern = !second;
            default:    pattern = 1'b0;
        endcase
        last_word = descending(element) ? word == 4'd0 : word == TOP_WORD;
    end

    // Sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= IDLE;
            element  <= FIRST_ELEMENT;
            word     <= 4'd0;
            second   <= 1'b0;
            cs       <= 1'b0;
            we       <= 1'b0;
            addr     <= 4'd0;
            data_one <= 1'b0;
        end else begin
            case (state)
                IDLE, FINISHED: begin
                    if (start) begin
                        state   <= RUN;
                        element <= FIRST_ELEMENT;
                        word    <= 4'd0;
                        second  <= 1'b0;
                    end
                end

                RUN: begin
                    // D carries the expected word during a read, where the
                    // macro ignores it, so the compare stage can take it from there.
                    cs       <= 1'b1;
                    we       <= !read_op;
                    addr     <= word;
                    data_one <= pattern;

                    if (two_ops && !second) begin
                        second <= 1'b1;
                    end else begin
                        second <= 1'b0;
                        if (!last_word)
                            word <= descending(element) ? word - 4'd1 : word + 4'd1;
                        else if (element == LAST_ELEMENT)
                            state <= DRAIN;
                        else begin
                            element <= element + 3'd1;
                            word    <= descending(element + 3'd1) ? TOP_WORD : 4'd0;
                        end
                    end
                end

                DRAIN: begin
                    cs    <= 1'b0;
                    we    <= 1'b0;
                    state <= LAST_COMPARE;
                end

                LAST_COMPARE: state <= FINISHED;

                default: state <= IDLE;
            endcase
        end
    end

    // Compare two edges after launch
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            check_read <= 1'b0;
            check_one  <= 1'b0;
            check_word <= 4'd0;
            fail       <= 1'b0;
            fail_addr  <= 4'd0;
        end else begin
            check_read <= cs && !we;
            check_one  <= data_one;
            check_word <= addr;

            if ((state == IDLE || state == FINISHED) && start) begin
                fail      <= 1'b0;
                fail_addr <= 4'd0;
            end else if (check_read && q != {16{check_one}} && !fail) begin
                fail      <= 1'b1;
                fail_addr <= check_word;
            end
        end
    end

    assign wdata = {16{data_one}};
    assign busy = state == RUN || state == DRAIN || state == LAST_COMPARE;
    assign done = state == FINISHED;

endmodule
