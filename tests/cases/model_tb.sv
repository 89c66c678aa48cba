// Known-answer testbench of the heath-clamp model, one case a run (+case=)
`timescale 1ns/1ps

module model_tb;

    logic        CLK = 0;
    logic        CS = 0;
    logic        WE = 0;
    logic [3:0]  A = 0;
    logic [15:0] D = 0;
    logic [15:0] Q;
    real         VCLAMP;
    real         IBN;

    heath_clamp dut (.CLK, .CS, .WE, .A, .D, .Q, .VCLAMP, .IBN);

    // cycles of 10 ns that cover the model's wait for the bias after IBN rises
    localparam integer SettleCycles = 100;

    string name;
    real   vdd;
    real   clamp_offset_v = 0.0;
    real   edge_ns = 0.0;
    real   first_change_ns;
    integer q_events = 0;

    always @(Q) begin
        if (q_events == 0) first_change_ns = $realtime;
        q_events = q_events + 1;
    end

    // Inputs change at the falling edge, 5 ns before the rising one.
    task automatic tick(input logic cs, input logic we, input logic [3:0] a, input logic [15:0] d);
        CS = cs;
        WE = we;
        A = a;
        D = d;
        #5 CLK = 1;
        edge_ns = $realtime;
        q_events = 0;
        #5 CLK = 0;
    endtask

    task automatic write(input logic [3:0] a, input logic [15:0] d);
        tick(1, 1, a, d);
    endtask

    task automatic read(input logic [3:0] a);
        tick(1, 0, a, 16'h0000);
    endtask

    task automatic idle(input integer cycles);
        repeat (cycles) tick(0, 0, 4'd0, 16'h0000);
    endtask

    // read with A moved to its value late, setup_ns before the edge
    task automatic late_read(input logic [3:0] a, input real setup_ns);
        CS = 1;
        WE = 0;
        A = ~a;
        #(5.0 - setup_ns) A = a;
        #(setup_ns) CLK = 1;
        edge_ns = $realtime;
        q_events = 0;
        #5 CLK = 0;
    endtask

    // write with D flipped hold_ns after the edge
    task automatic early_write(input logic [3:0] a, input logic [15:0] d, input real hold_ns);
        CS = 1;
        WE = 1;
        A = a;
        D = d;
        #5 CLK = 1;
        edge_ns = $realtime;
        #(hold_ns) D = ~d;
        #(5.0 - hold_ns) CLK = 0;
    endtask

    initial begin
        if (!$value$plusargs("case=%s", name)) $fatal(1, "model_tb: +case= missing");
        if (!$value$plusargs("vdd=%f", vdd)) vdd = 1.2;
        void'($value$plusargs("clamp_offset_v=%f", clamp_offset_v));
        VCLAMP = vdd - 0.25;
        IBN = 10.0e-6;
        #1 $display("q_initial = %h", Q);
        #9;

        if (name == "basic") begin
            write(4'd5, 16'ha5c3);
            read(4'd5);
            $display("q_unsettled = %h", Q);
            idle(SettleCycles);
            write(4'd6, 16'h5a3c);
            read(4'd5);
            $display("q_early_write = %h", Q);
            write(4'd5, 16'ha5c3);
            read(4'd5);
            $display("access_ns = %.3f", first_change_ns - edge_ns);
            $display("q_events = %0d", q_events);
            $display("q_first = %h", Q);
            write(4'd5, 16'hffff);
            idle(1);
            $display("q_held = %h", Q);
            read(4'd6);
            $display("q_second = %h", Q);
            read(4'd5);
            $display("q_third = %h", Q);
            repeat (4) read(4'd6);
            $display("reads_done = 9");
        end else if (name == "setup_a") begin
            idle(SettleCycles);
            write(4'd5, 16'ha5c3);
            write(4'd6, 16'h5a3c);
            late_read(4'd5, 0.080);
            $display("q_setup_met = %h", Q);
            read(4'd6);
            late_read(4'd5, 0.040);
            $display("q_setup_missed = %h", Q);
            read(4'd5);
            $display("q_after = %h", Q);
        end else if (name == "hold_d") begin
            idle(SettleCycles);
            write(4'd6, 16'h5a3c);
            early_write(4'd7, 16'h1234, 0.200);
            early_write(4'd5, 16'ha5c3, 0.100);
            read(4'd7);
            $display("q_hold_met = %h", Q);
            read(4'd5);
            $display("q_hold_missed = %h", Q);
            read(4'd6);
            $display("q_other = %h", Q);
        end else if (name == "clamp") begin
            idle(SettleCycles);
            write(4'd5, 16'ha5c3);
            VCLAMP = vdd - 0.25 + clamp_offset_v;
            read(4'd5);
            $display("q_clamp = %h", Q);
            VCLAMP = vdd - 0.25;
            read(4'd5);
            $display("q_restored = %h", Q);
        end else begin
            $fatal(1, "model_tb: unknown case %0s", name);
        end
        $finish;
    end

endmodule
