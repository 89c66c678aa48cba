// March C- on the model at one corner's figures, timing every read that changes Q
`timescale 1ns/1ps

module model_tb;
    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic start = 1'b0;
    logic cs, we, busy, done, fail;
    logic [3:0] addr, fail_addr;
    logic [15:0] wdata, q;
    real vdd, vclamp, ibn;

    // The controller's flip-flops launch 0.3 ns after the edge, about their
    // clock-to-Q on the slow Liberty, so the macro sees no change at its edge.
    logic cs_pin, we_pin;
    logic [3:0] a_pin;
    logic [15:0] d_pin;
    assign #0.3 cs_pin = cs;
    assign #0.3 we_pin = we;
    assign #0.3 a_pin = addr;
    assign #0.3 d_pin = wdata;

    march_bist bist (
        .clk(clk), .rst_n(rst_n), .start(start),
        .cs(cs), .we(we), .addr(addr), .wdata(wdata), .q(q),
        .busy(busy), .done(done), .fail(fail), .fail_addr(fail_addr));

    heath_clamp macro (
        .CLK(clk), .CS(cs_pin), .WE(we_pin), .A(a_pin), .D(d_pin), .Q(q),
        .VCLAMP(vclamp), .IBN(ibn));

    always #5 clk = ~clk;

    // access of every read that changes Q
    real edge_time, access, worst;
    integer reads = 0;
    logic read_open = 1'b0;
    always @(posedge clk) begin
        read_open = cs_pin && !we_pin;
        if (read_open) edge_time = $realtime;
    end
    always @(q) begin
        if (read_open && !$isunknown(q)) begin
            access = $realtime - edge_time;
            if (reads == 0 || access > worst) worst = access;
            reads = reads + 1;
        end
    end

    initial begin
        if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "model_tb: +vdd is missing");
        vclamp = vdd - 0.25;
        ibn = 10e-6;

        // reset, and the bias settled before the first access
        #1 rst_n = 1'b0;
        #1100 rst_n = 1'b1;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        wait (done);
        #20;
        $display("march_failures = %0d", fail);
        $display("march_reads = %0d", reads);
        if (reads > 0) $display("model_access_ns = %.4f", worst);
        if (macro.reads > 0) $display("model_read_energy_pj = %.4f", macro.read_energy_pj / macro.reads);
        $finish;
    end

    initial begin
        #20000 $display("model_tb: the March C- pass did not finish");
        $finish;
    end
endmodule
