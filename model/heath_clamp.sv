// heath-clamp 16 x 16 SRAM macro, timed real-number model
`timescale 1ns/1ps

module heath_clamp (
    input  logic        CLK,
    input  logic        CS,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [15:0] Q,
    input  real         VCLAMP,
    input  real         IBN
);

    // corner figures, ns, pJ and V
    real t_access_ns;
    real e_read_pj;
    real vdd;
    // the datasheet's setup and hold, above the worst setup_hold run
    real t_setup_a_ns = 0.07;
    real t_hold_a_ns = 0.07;
    real t_setup_d_ns = 0.03;
    real t_hold_d_ns = 0.15;
    real t_clk_high_ns = 2.0;
    real t_cycle_ns = 10.0;

    localparam real ClampBelowVdd = 0.25;
    localparam real ClampTolerance = 0.05;
    localparam real BiasMinimum = 8.0e-6;
    localparam real BiasSettleNs = 1000.0;

    bit configured = 0;

    initial begin
        if (!$value$plusargs("t_access_ns=%f", t_access_ns))
            $fatal(1, "heath_clamp: +t_access_ns= missing, the access time of the corner is required");
        if (!$value$plusargs("e_read_pj=%f", e_read_pj))
            $fatal(1, "heath_clamp: +e_read_pj= missing, the read energy of the corner is required");
        if (!$value$plusargs("vdd=%f", vdd))
            $fatal(1, "heath_clamp: +vdd= missing, the supply of the corner is required");
        void'($value$plusargs("t_setup_a_ns=%f", t_setup_a_ns));
        void'($value$plusargs("t_hold_a_ns=%f", t_hold_a_ns));
        void'($value$plusargs("t_setup_d_ns=%f", t_setup_d_ns));
        void'($value$plusargs("t_hold_d_ns=%f", t_hold_d_ns));
        void'($value$plusargs("t_clk_high_ns=%f", t_clk_high_ns));
        void'($value$plusargs("t_cycle_ns=%f", t_cycle_ns));

        // A garbled figure reads as 0, so these also catch it. Hold
        // violations must land before Q is driven, and a read must end before
        // the next legal edge.
        if (t_access_ns <= t_hold_a_ns || t_access_ns <= t_hold_d_ns)
            $fatal(1, "heath_clamp: t_access_ns %.3f must exceed the hold times", t_access_ns);
        if (t_cycle_ns < t_access_ns)
            $fatal(1, "heath_clamp: t_cycle_ns %.3f is shorter than t_access_ns %.3f", t_cycle_ns, t_access_ns);
        if (e_read_pj <= 0.0)
            $fatal(1, "heath_clamp: e_read_pj %g must be positive", e_read_pj);
        if (vdd <= ClampBelowVdd)
            $fatal(1, "heath_clamp: vdd %g V is not a supply", vdd);
        configured = 1;
    end

    // cell array
    logic [15:0] mem [0:15];

    initial Q = 'x;

    // sampled inputs
    real a_changed_ns = -1.0e9;
    real cs_changed_ns = -1.0e9;
    real we_changed_ns = -1.0e9;
    real d_changed_ns = -1.0e9;

    always @(A) a_changed_ns = $realtime;
    always @(CS) cs_changed_ns = $realtime;
    always @(WE) we_changed_ns = $realtime;
    always @(D) d_changed_ns = $realtime;

    real rise_ns = -1.0e9;
    bit  rise_opened = 0;

    integer      cycle = 0;
    real         cycle_rise_ns = -1.0e9;
    logic [3:0]  cycle_a;
    logic [15:0] cycle_d;
    bit          may_read = 0;
    bit          may_write = 0;
    bit          delivered = 1;
    integer      stale_read = 0;
    integer      q_cycle = 0;

    // what went wrong in the cycle in flight
    bit a_bad = 0;
    bit cs_bad = 0;
    bit we_bad = 0;
    bit d_bad = 0;
    bit cycle_bad = 0;
    bit bias_bad = 0;

    function automatic string effect();
        string text;
        text = "";
        if (!rise_opened) return "no cycle";
        if (may_read) text = "Q";
        if (may_write) begin
            if (text != "") text = {text, " and "};
            if (a_bad || we_bad) text = {text, "every word"};
            else text = {text, $sformatf("word %0d", cycle_a)};
        end
        if (text == "") return "no cycle";
        return {text, " unknown"};
    endfunction

    function automatic void violation(input string check, input string pin, input string detail);
        $display("heath_clamp: %0s %0s at %.3f ns, %0s, %0s", check, pin, $realtime, detail, effect());
    endfunction

    // timing checks
    function automatic bit late(input real changed_ns, input real setup_ns);
        return $realtime - changed_ns < setup_ns;
    endfunction

    function automatic void check_sample(input string pin, input bit unknown, input real changed_ns,
                                         input real setup_ns);
        if (unknown)
            violation("unknown", pin, "sampled at the edge");
        else if (late(changed_ns, setup_ns))
            violation("setup", pin, $sformatf("changed %.3f ns before the edge, needs %.3f ns",
                                              $realtime - changed_ns, setup_ns));
    endfunction

    function automatic bit in_hold(input real hold_ns);
        return $realtime - cycle_rise_ns < hold_ns;
    endfunction

    function automatic void hold_missed(input string pin, input real hold_ns);
        violation("hold", pin, $sformatf("changed %.3f ns after the edge, needs %.3f ns",
                                         $realtime - cycle_rise_ns, hold_ns));
        store();
    endfunction

    always @(A) if (in_hold(t_hold_a_ns)) begin
        a_bad = 1;
        hold_missed("A", t_hold_a_ns);
    end

    always @(CS) if (in_hold(t_hold_a_ns)) begin
        cs_bad = 1;
        hold_missed("CS", t_hold_a_ns);
    end

    // Late WE may turn the cycle into either kind.
    always @(WE) if (in_hold(t_hold_a_ns)) begin
        we_bad = 1;
        may_read = 1;
        may_write = 1;
        hold_missed("WE", t_hold_a_ns);
    end

    always @(D) if (may_write && in_hold(t_hold_d_ns)) begin
        d_bad = 1;
        hold_missed("D", t_hold_d_ns);
    end

    // An edge too soon spoils the cycle it starts and what is still running
    // of the last one, which is its write and any read not yet out.
    always @(posedge CLK) if (CLK === 1'b1) begin
        real   period_ns;
        bit    too_soon;
        string last;
        period_ns = $realtime - rise_ns;
        too_soon = period_ns < t_cycle_ns;
        last = "";
        if (too_soon && rise_opened) begin
            if (delivered) may_read = 0;
            else if (may_read) stale_read = cycle;
            cycle_bad = 1;
            store();
            if (may_read || may_write) last = {"last cycle ", effect(), ", "};
        end

        rise_ns = $realtime;
        rise_opened = CS !== 1'b0;
        if (rise_opened) open_cycle(too_soon);

        if (too_soon) begin
            if (rise_opened) last = {last, "this cycle ", effect()};
            else last = {last, "no cycle"};
            $display("heath_clamp: period CLK at %.3f ns, %.3f ns after the last edge, needs %.3f ns, %0s",
                     $realtime, period_ns, t_cycle_ns, last);
        end
    end

    always @(negedge CLK) if (CLK === 1'b0 && $realtime - rise_ns < t_clk_high_ns) begin
        if (rise_opened) spoil();
        $display("heath_clamp: clock high CLK at %.3f ns, %.3f ns high, needs %.3f ns, %0s",
                 $realtime, $realtime - rise_ns, t_clk_high_ns, effect());
    end

    // read and write
    task open_cycle(input bit too_soon);
        cycle = cycle + 1;
        cycle_rise_ns = $realtime;
        cycle_a = A;
        cycle_d = D;
        cycle_bad = too_soon;
        bias_bad = 0;
        delivered = 0;

        we_bad = $isunknown(WE) || late(we_changed_ns, t_setup_a_ns);
        cs_bad = $isunknown(CS) || late(cs_changed_ns, t_setup_a_ns);
        a_bad = $isunknown(A) || late(a_changed_ns, t_setup_a_ns);
        may_read = we_bad || WE === 1'b0;
        may_write = we_bad || WE === 1'b1;
        d_bad = may_write && late(d_changed_ns, t_setup_d_ns);

        check_sample("WE", $isunknown(WE), we_changed_ns, t_setup_a_ns);
        check_sample("CS", $isunknown(CS), cs_changed_ns, t_setup_a_ns);
        check_sample("A", $isunknown(A), a_changed_ns, t_setup_a_ns);
        if (may_write) check_sample("D", 1'b0, d_changed_ns, t_setup_d_ns);

        check_bias(1);
        store();
        fork deliver(cycle); join_none
    endtask

    function automatic void store();
        if (!may_write) return;
        if (a_bad || we_bad)
            foreach (mem[word]) mem[word] = 'x;
        else if (cs_bad || d_bad || cycle_bad || bias_bad)
            mem[cycle_a] = 'x;
        else
            mem[cycle_a] = cycle_d;
    endfunction

    task automatic deliver(input integer id);
        #(t_access_ns);
        if (id == stale_read) begin
            Q = 'x;
        end else if (id == cycle && may_read) begin
            Q = (a_bad || cs_bad || we_bad || cycle_bad || bias_bad) ? 'x : mem[cycle_a];
            q_cycle = id;
        end
        if (id == cycle) delivered = 1;
    endtask

    // A check that fails after the read is out takes Q back to X.
    function automatic void spoil();
        cycle_bad = 1;
        if (may_read && delivered && q_cycle == cycle) Q = 'x;
        store();
    endfunction

    // bias checks
    real ibn_rise_ns = 0.0;
    bit  ibn_low = 1;

    function automatic void track_bias();
        if (IBN < BiasMinimum) begin
            ibn_low = 1;
        end else if (ibn_low) begin
            ibn_low = 0;
            ibn_rise_ns = $realtime;
        end
    endfunction

    // A time-0 drive of IBN can come before the watcher waits, so we look
    // again once time 0 has run. A bias present at time 0 rose at 0.
    initial #0 track_bias();
    always @(IBN) track_bias();

    function automatic void check_bias(input bit at_edge);
        real clamp_v;
        if (bias_bad) return;
        clamp_v = vdd - ClampBelowVdd;
        if (VCLAMP > clamp_v + ClampTolerance || VCLAMP < clamp_v - ClampTolerance) begin
            bias_bad = 1;
            violation("clamp level", "VCLAMP", $sformatf("%.3f V, needs %.3f V within %.3f V",
                                                         VCLAMP, clamp_v, ClampTolerance));
        end else if (IBN < BiasMinimum) begin
            bias_bad = 1;
            violation("bias", "IBN", $sformatf("%.2f uA, needs %.2f uA", IBN * 1.0e6, BiasMinimum * 1.0e6));
        end else if (at_edge && $realtime - ibn_rise_ns < BiasSettleNs) begin
            bias_bad = 1;
            violation("bias settling", "IBN", $sformatf("rose at %.3f ns, accesses from %.3f ns",
                                                        ibn_rise_ns, ibn_rise_ns + BiasSettleNs));
        end
    endfunction

    // A bias that goes wrong while a cycle is in flight spoils its read and
    // its write alike.
    always @(VCLAMP or IBN) if (!delivered && !bias_bad) begin
        check_bias(0);
        if (bias_bad) store();
    end

    // energy
    integer reads = 0;
    integer writes = 0;
    real    read_energy_pj = 0.0;

    always @(posedge CLK) if (CLK === 1'b1 && CS === 1'b1) begin
        if (WE === 1'b0) begin
            reads = reads + 1;
            read_energy_pj = read_energy_pj + e_read_pj;
        end
        if (WE === 1'b1) writes = writes + 1;
    end

    final if (configured)
        $display("heath_clamp: reads %0d, writes %0d, read energy %.3f pJ", reads, writes, read_energy_pj);

endmodule
