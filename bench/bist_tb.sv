`timescale 1ns/1ps
// March C- controller on the heath-clamp model: a good pass, then passes with faulty cells

module bist_tb;

    localparam real PERIOD     = 10.0;
    localparam int  OPERATIONS = 160;
    localparam int  TIMEOUT    = 4 * OPERATIONS;
    localparam int  OUTPUT_BITS = 29;

    // The controller's outputs reach the macro 0.3 ns after the edge, for the
    // clock-to-output of its flip-flops. Zero-delay RTL would move A and D at
    // the edge itself and break the macro's hold checks.
    localparam real LAUNCH = 0.3;

    // The bias needs 1 us after IBN rises before the first access.
    localparam real BIAS_SETTLE = 1100.0;

    // The last element (r0) starts at this operation.
    localparam int LAST_ELEMENT_START = 144;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        start = 1'b0;
    logic        cs, we, busy, done, fail;
    logic [3:0]  addr, fail_addr;
    logic [15:0] wdata, q;

    logic        pin_cs, pin_we;
    logic [3:0]  pin_addr;
    logic [15:0] pin_d;

    // Clamp level and bias current as the system must supply them
    real vdd, vclamp, ibn;

    march_bist controller (
        .clk, .rst_n, .start, .cs, .we, .addr, .wdata, .q,
        .busy, .done, .fail, .fail_addr
    );

    assign #(LAUNCH) pin_cs   = cs;
    assign #(LAUNCH) pin_we   = we;
    assign #(LAUNCH) pin_addr = addr;
    assign #(LAUNCH) pin_d    = wdata;

    heath_clamp dut (
        .CLK(clk), .CS(pin_cs), .WE(pin_we), .A(pin_addr), .D(pin_d), .Q(q),
        .VCLAMP(vclamp), .IBN(ibn)
    );

    always #(PERIOD / 2) clk = !clk;

    // Reference sequence
    logic        expect_we   [OPERATIONS];
    logic [3:0]  expect_addr [OPERATIONS];
    logic        expect_one  [OPERATIONS];

    task automatic add(inout int index, input logic write, input int word, input logic one);
        expect_we[index]   = write;
        expect_addr[index] = 4'(word);
        expect_one[index]  = one;
        index++;
    endtask

    initial begin
        int index;
        index = 0;
        for (int word = 0; word < 16; word++) add(index, 1, word, 0);
        for (int word = 0; word < 16; word++) begin add(index, 0, word, 0); add(index, 1, word, 1); end
        for (int word = 0; word < 16; word++) begin add(index, 0, word, 1); add(index, 1, word, 0); end
        for (int word = 15; word >= 0; word--) begin add(index, 0, word, 0); add(index, 1, word, 1); end
        for (int word = 15; word >= 0; word--) begin add(index, 0, word, 1); add(index, 1, word, 0); end
        for (int word = 0; word < 16; word++) add(index, 0, word, 0);
    end

    int failures = 0;
    int operations = 0;
    int first_pass_operations = -1;
    logic [OUTPUT_BITS-1:0] unknown = '0;
    bit pending_read = 0;
    logic [15:0] pending_data;
    logic [3:0]  pending_word;

    function automatic logic [OUTPUT_BITS-1:0] unknown_bits();
        logic [OUTPUT_BITS-1:0] outputs, bits;
        outputs = {cs, we, addr, wdata, busy, done, fail, fail_addr};
        for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
            bits[bit_index] = outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1;
        return bits;
    endfunction

    function automatic string kind(input logic write);
        return write ? "write" : "read";
    endfunction

    task automatic error(input string message);
        failures++;
        $display("bist_tb: %.1f ns: %s", $realtime, message);
    endtask

    // Cell faults of a pass: stuck bits, and one bit that is upset once as the
    // last element starts. Reads are then judged by the controller alone.
    logic [15:0] stuck_mask [16];
    logic [15:0] stuck_value [16];
    int          upset_word = -1;
    int          upset_bit;
    bit          faulty = 0;

    // Operations at the macro's pins, against the reference
    always @(posedge clk) begin
        if (pending_read) begin
            if (q !== pending_data && !faulty)
                error($sformatf("read of word %0d returned %h, expected %h", pending_word, q, pending_data));
            pending_read = 0;
        end
        if (pin_cs === 1'b1) begin
            if (operations >= OPERATIONS) begin
                error("operation beyond the end of the pass");
            end else begin
                if (pin_we !== expect_we[operations] || pin_addr !== expect_addr[operations])
                    error($sformatf("operation %0d is %s of word %0d, expected %s of word %0d", operations,
                                    kind(pin_we), pin_addr, kind(expect_we[operations]), expect_addr[operations]));
                else if (pin_we && pin_d !== {16{expect_one[operations]}})
                    error($sformatf("operation %0d writes %h", operations, pin_d));
                if (pin_we === 1'b0) begin
                    pending_read = 1;
                    pending_data = {16{expect_one[operations]}};
                    pending_word = pin_addr;
                end
            end
            operations++;
            if (operations == LAST_ELEMENT_START + 1 && upset_word >= 0)
                #0.01 dut.mem[upset_word][upset_bit] = 1'b1;
        end else if (pin_cs !== 1'b0) begin
            error("CS unknown at the macro");
        end
    end

    // Outputs known at every falling edge once reset is released
    always @(negedge clk) if (rst_n) unknown |= unknown_bits();

    // Stuck cells are forced again just after every clock edge, so that no
    // write of the model can clear them before a read.
    always @(posedge clk or negedge clk) begin
        #0.01;
        for (int word = 0; word < 16; word++)
            if (stuck_mask[word] != 16'h0000)
                dut.mem[word] = (dut.mem[word] & ~stuck_mask[word]) | (stuck_value[word] & stuck_mask[word]);
    end

    task automatic clear_faults();
        for (int word = 0; word < 16; word++) begin
            stuck_mask[word] = 16'h0000;
            stuck_value[word] = 16'h0000;
        end
        upset_word = -1;
        faulty = 0;
    endtask

    task automatic stick(input int word, input int bit_index, input logic value);
        stuck_mask[word][bit_index] = 1'b1;
        stuck_value[word][bit_index] = value;
        faulty = 1;
    endtask

    // fail and fail_addr as done rises
    logic       result;
    logic [3:0] result_word;

    task automatic run_pass();
        int cycles = 0;
        operations = 0;
        @(posedge clk) #1 start = 1'b1;
        @(posedge clk) #1 start = 1'b0;
        if (busy !== 1'b1) error("busy low after start");
        while (done !== 1'b1 && cycles < TIMEOUT) begin
            @(posedge clk) #1 cycles++;
            if (done !== 1'b1 && busy !== 1'b1) error("busy fell before done");
        end
        if (done !== 1'b1) error("done never rose");
        if (busy !== 1'b0) error("busy still high with done");
        result = fail;
        result_word = fail_addr;
        repeat (3) @(posedge clk);
        #1;
        if (fail !== result || fail_addr !== result_word) error("fail or fail_addr moved after done");
    endtask

    // A pass over a faulty memory must end with fail and the first failing word.
    task automatic expect_failure(input string label, input int word);
        run_pass();
        if (result !== 1'b1)
            error($sformatf("%s not reported", label));
        else if (result_word !== word)
            error($sformatf("%s reported at word %0d, expected %0d", label, result_word, word));
        if (operations != OPERATIONS) error($sformatf("%0d operations in the pass with %s", operations, label));
        clear_faults();
    endtask

    initial begin
        clear_faults();
        if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "bist_tb: +vdd is required");
        vclamp = vdd - 0.25;
        ibn = 10e-6;

        // Reset
        #1 rst_n = 1'b0;
        #(2.5 * PERIOD) rst_n = 1'b1;
        #1 unknown |= unknown_bits();
        if (busy !== 1'b0 || done !== 1'b0 || fail !== 1'b0 || cs !== 1'b0)
            error("controller not idle after reset");
        #(BIAS_SETTLE);

        // Good memory
        run_pass();
        first_pass_operations = operations;
        if (operations != OPERATIONS) error($sformatf("%0d operations in the pass", operations));
        if (result !== 1'b0) error($sformatf("fail raised on a good memory at word %0d", result_word));
        for (int word = 0; word < 16; word++)
            if (dut.mem[word] !== 16'h0000) error($sformatf("word %0d holds %h after the pass", word, dut.mem[word]));

        // One cell stuck at 0, first read wrong in up (r1, w0)
        stick(11, 6, 1'b0);
        expect_failure("a cell stuck at 0", 11);

        // Two cells stuck at 1: word 4 fails first, in up (r0, w1), and word
        // 11 last, in the last element.
        stick(4, 13, 1'b1);
        stick(11, 2, 1'b1);
        expect_failure("two stuck cells", 4);

        // Upsets read in the last element, where the next read is of another
        // word, and in its last read, which done must wait for
        upset_word = 7;
        upset_bit = 2;
        faulty = 1;
        expect_failure("an upset in word 7", 7);
        upset_word = 15;
        upset_bit = 9;
        faulty = 1;
        expect_failure("an upset in word 15", 15);

        $display("failures = %0d", failures);
        $display("march_ops = %0d", first_pass_operations);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
