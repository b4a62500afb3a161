`timescale 1ns/1ps
// Reset bench for llatune_cal: no output bit (ld, trim, cal, nullen, cmpclk, arst, done) may be
// unknown (x or z) from rst_n's first assertion onward, and the outputs must hold their reset
// values while rst_n is low.
//
// Two lanes run side by side, each with its own llatune_cal, because a power-up happens once per
// simulation:
//   lane 0  clk held 0 from time 0; rst_n unknown, then driven low
//   lane 1  clk unknown from time 0 and set to 0 only after rst_n is low
// In both, the comparator's Q is unknown until its first cmpclk (a StrongARM latch powers up in
// either state). Each lane then
//   (a) holds rst_n low 20.5 us with no clock (the rule: 20 us after VDD reaches 1.62 V),
//       releases it, waits 1 us with no clock (the outputs must not move), starts the clock
//       and trims to done;
//   (b) with the clock running, pulses rst_n low mid-trim and after done, asserted and released
//       off the clock edges, exactly on rising edges and exactly on falling edges, plus a 2 ns
//       pulse; after each release it trims to done and checks the code.
//
// Checks (each failure counts once and is printed, the first 20 a lane in full):
//   unknown   every change of an output, and every 10 ns, from 1 ps after the first assertion
//             (the reset's non-blocking updates land within the assertion's time step)
//   reset     the reset values (cal 1, nullen 0, trim 0, cmpclk 0, arst 1, done 0, ld 512) 1 ps
//             after each assertion, 1 ps after every clk edge and every output change while rst_n
//             is low, and every 10 ns while it is low
//   ld        ld = done ? d : 512, 1 ps after every change of an output or of d, and every 10 ns
//   trim      after each release, done comes within 260 rising edges with the rounded code
// Under a 2-state simulator (Verilator) nothing is unknown: rst_n then starts high so that its
// first fall is an edge, the clock and Q start at 0, and the unknown checks are compiled out.
//
// Prints exactly one line "reset_failures = N" at the end.

module tb_llatune_cal_reset_lane #(
    parameter int LANE = 0                  // 0: clk 0 at power-up; 1: clk unknown at power-up
) ();

    localparam real TCLK = 100.0;           // 10 MHz start-up clock

`ifdef VERILATOR
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;               // 2-state: no x; start high so the fall is an edge
`else
    logic       clk = (LANE == 0) ? 1'b0 : 1'bx;
    logic       rst_n = 1'bx;               // not yet driven at power-up
`endif
    logic       clk_en = 1'b0;
    logic [9:0] d = 10'd300;
    logic       cmp;
    logic [9:0] ld;
    logic [5:0] trim;
    logic       cal, nullen, cmpclk, arst, done;

    llatune_cal dut (.clk, .rst_n, .d, .cmp, .ld, .trim, .cal, .nullen, .cmpclk, .arst, .done);

    integer failures = 0;
    bit     finished = 1'b0;
    string  name;
    initial name = $sformatf("lane %0d", LANE);

    // ---------------- clock: free-running while clk_en, else low ----------------
    // A half period of 50 ns; the phase stays fixed so that the bench can land on edges.
    always begin
        #(TCLK / 2);
        if (clk_en) clk = ~clk;
        else if (clk !== 1'bx) clk = 1'b0;  // lane 1 leaves clk unknown until the sequence sets it
    end

    // ---------------- comparator model (as in the main bench) ----------------
    // Q = (trim - 0.5*cal) > x, taken on cmpclk's rise and held; unknown until the first rise.
    real  x = 0.0;
    logic cmp_q;
`ifdef VERILATOR
    initial cmp_q = 1'b0;
`else
    initial cmp_q = 1'bx;
`endif
    always @(posedge cmpclk)
        cmp_q <= (($itor(trim) - (cal ? 0.5 : 0.0)) > x);
    assign cmp = cmp_q;

    // ---------------- checks ----------------
    bit     armed = 1'b0;                   // set 1 ps after rst_n's first assertion
    integer printed = 0;

    task automatic fail(input string what);
        failures = failures + 1;
        if (printed < 20) $display("FAIL %s %0t: %s", name, $time, what);
        printed = printed + 1;
    endtask

    // XOR reduction is x when any bit is x or z. Not $isunknown: Icarus 13 returns 1 from
    // $isunknown of a known concatenation in the second instance of a module (seen here).
    // Under Verilator 1'bx reads as 0 in ===, so there the unknown checks are compiled out.
    function automatic bit any_unknown();
`ifdef VERILATOR
        return 1'b0;
`else
        return (^{ld, trim, cal, nullen, cmpclk, arst, done}) === 1'bx;
`endif
    endfunction

    function automatic bit rst_n_unknown();
`ifdef VERILATOR
        return 1'b0;
`else
        return rst_n === 1'bx || rst_n === 1'bz;
`endif
    endfunction

    task automatic check_known(input string where);
        if (any_unknown())
            fail($sformatf("%s: unknown output ld=%b trim=%b cal=%b nullen=%b cmpclk=%b arst=%b done=%b",
                           where, ld, trim, cal, nullen, cmpclk, arst, done));
    endtask

    task automatic check_reset_values(input string where);
        if (!(cal === 1'b1 && nullen === 1'b0 && trim === 6'd0 && cmpclk === 1'b0 &&
              arst === 1'b1 && done === 1'b0 && ld === 10'd512))
            fail($sformatf("%s: not the reset values: cal=%b nullen=%b trim=%b cmpclk=%b arst=%b done=%b ld=%b",
                           where, cal, nullen, trim, cmpclk, arst, done, ld));
    endtask

    // each assertion: the reset values 1 ps later (the first one also arms the unknown checks)
    always @(negedge rst_n) begin
        #0.001;
        armed = 1'b1;
        check_known("1 ps after rst_n fell");
        if (rst_n === 1'b0) check_reset_values("1 ps after rst_n fell");
    end

    // every output change, at once (an unknown is never valid, not even for a delta)
    always @(ld or trim or cal or nullen or cmpclk or arst or done)
        if (armed) check_known("output change");

    // ld = done ? d : 512 at all times, in reset or not (the clock may be stopped)
    task automatic check_ld(input string where);
        if (ld !== (done ? d : 10'd512))
            fail($sformatf("%s: ld=%0d with done=%b d=%0d", where, ld, done, d));
    endtask

    // every change of an output or of d, once its time step has settled
    always @(ld or trim or cal or nullen or cmpclk or arst or done or d) begin
        #0.001;
        if (armed) check_ld("output or d change");
        if (armed && rst_n === 1'b0) check_reset_values("output change in reset");
    end

    // every clk edge while in reset
    always @(clk) begin
        #0.001;
        if (armed && rst_n === 1'b0) check_reset_values("clk edge in reset");
    end

    // sampled every 10 ns as well, 1 ps off the bench's grid so that a sample never falls in the
    // time step of a stimulus before its non-blocking updates
    initial #0.001 forever begin
        #10;
        if (armed) begin
            check_known("10 ns sample");
            check_ld("10 ns sample");
            if (rst_n === 1'b0) check_reset_values("10 ns sample in reset");
        end
    end

    // rst_n itself must be known from its first assertion (a bench fault otherwise)
    always @(rst_n) if (armed && rst_n_unknown()) fail("rst_n unknown");

    // ---------------- sequence helpers ----------------
    function automatic integer expected(input real xv);
        integer e;
        e = $rtoi($floor(xv + 0.5));
        if (e > 63) e = 63;
        if (e < 0)  e = 0;
        return e;
    endfunction

    // after a release: done within 260 rising edges, with the rounded code; then 20 more cycles
    task automatic trim_to_done(input string tag);
        integer n;
        n = 0;
        while (done !== 1'b1 && n < 260) begin
            @(posedge clk);
            n = n + 1;
        end
        #1;
        if (done !== 1'b1) fail($sformatf("%s: no done after %0d edges", tag, n));
        else if (trim !== 6'(expected(x)))
            fail($sformatf("%s: x=%.2f trim=%0d expected %0d", tag, x, trim, expected(x)));
        else if (ld !== d)
            fail($sformatf("%s: ld=%0d after done, d=%0d", tag, ld, d));
        repeat (20) @(posedge clk);
    endtask

    // n rising edges after a release (to land mid-trim)
    task automatic edges(input integer n);
        repeat (n) @(posedge clk);
    endtask

    // ---------------- the lane's sequence ----------------
    initial begin
        // (a) power-up: rst_n unknown, then low; no clock
        #2 rst_n = 1'b0;
        if (LANE == 1) begin                // low until 20.5 us (constant delays: Verilator
            #5 clk = 1'b0;                  // takes a delay of $realtime as #0)
            #(20500.0 - 7.0);               // the unknown clock settled low while in reset
        end else
            #(20500.0 - 2.0);
        x = (LANE == 0) ? 23.3 : 40.7;
        #0.3 rst_n = 1'b1;                  // released with no clock at all
        #1000;
        check_known("released, no clock yet");
        check_reset_values("released, no clock yet (nothing may move without an edge)");
        clk_en = 1'b1;                      // the clock starts
        trim_to_done("power-up");

        // (b1) mid-trim, asserted and released away from the edges
        x = 11.6;
        #(TCLK * 0.3) rst_n = 1'b0;         // after done: reset from the run state, off edge
        #(TCLK * 2.0) rst_n = 1'b1;         // released mid-cycle
        edges(97);                          // into bit 3's trial
        #(TCLK * 0.3) rst_n = 1'b0;         // mid-trim, off edge
        #(TCLK * 3.1) rst_n = 1'b1;         // released off edge
        trim_to_done("mid-trim, off edges");

        // (b2) asserted exactly on a rising edge, during a cmpclk pulse; released on a rising edge
        x = 52.2;
        @(negedge clk) rst_n = 1'b0;        // from the run state, at a falling edge
        edges(2);
        @(posedge clk) rst_n = 1'b1;        // released exactly on a rising edge
        wait (cmpclk === 1'b1);             // edge 39: first comparator pulse
        @(posedge clk) rst_n = 1'b0;        // asserted exactly on the rising edge ending it
        #1 if (cmpclk !== 1'b0) fail("cmpclk not cleared by a reset on its falling clk edge");
        edges(3);
        @(posedge clk) rst_n = 1'b1;        // released exactly on a rising edge
        trim_to_done("mid-trim, on rising edges");

        // (b3) asserted and released exactly on falling edges, mid-trim
        x = 3.4;
        @(negedge clk) rst_n = 1'b0;
        @(negedge clk) rst_n = 1'b1;        // one-cycle pulse from the run state
        edges(161);                         // bit 1's trial
        @(negedge clk) rst_n = 1'b0;
        edges(2);
        @(negedge clk) rst_n = 1'b1;
        trim_to_done("mid-trim, on falling edges");

        // (b4) a 2 ns pulse mid-trim, then after done asserted off edge, released on a rising edge
        x = 62.6;
        #(TCLK * 0.4) rst_n = 1'b0;         // from the run state, off edge
        #(TCLK * 1.0) rst_n = 1'b1;
        edges(230);                         // past edge 230: nullen near
        #(TCLK * 0.1) rst_n = 1'b0;
        #2 rst_n = 1'b1;                    // 2 ns pulse, off edge
        trim_to_done("mid-trim, 2 ns pulse");
        d = 10'd1023;
        #(TCLK * 0.7) rst_n = 1'b0;         // after done, off edge, with d = 1023
        #1 if (ld !== 10'd512) fail($sformatf("ld=%0d in reset after done, d=1023", ld));
        edges(4);
        @(posedge clk) rst_n = 1'b1;        // released on a rising edge
        x = 30.5;
        trim_to_done("after done, released on a rising edge");

        // (b5) after done, asserted on a rising edge, released on a falling edge, clock stopped after
        x = 0.2;
        @(posedge clk) rst_n = 1'b0;
        edges(3);
        @(negedge clk) rst_n = 1'b1;
        trim_to_done("after done, on rising then falling edge");
        @(negedge clk) clk_en = 1'b0;       // the clock stops after done
        #(TCLK * 5);
        rst_n = 1'b0;                       // reset with the clock stopped
        #(TCLK * 3);
        rst_n = 1'b1;
        #(TCLK * 5);
        check_reset_values("released with the clock stopped");
        #(TCLK * 0.5);
        clk_en = 1'b1;
        x = 47.5;
        trim_to_done("clock restarted after a reset with it stopped");

        finished = 1'b1;
    end

endmodule


module tb_llatune_cal_reset;

    tb_llatune_cal_reset_lane #(.LANE(0)) lane0 ();
    tb_llatune_cal_reset_lane #(.LANE(1)) lane1 ();

    initial begin
        wait (lane0.finished && lane1.finished);
        #1;
        $display("reset_failures = %0d", lane0.failures + lane1.failures);
        $finish;
    end

    // watchdog: a lane that hangs is a failure, never a silent pass
    initial begin
        #10ms;
        $display("FAIL watchdog: lane0 finished=%0b lane1 finished=%0b", lane0.finished, lane1.finished);
        $display("reset_failures = %0d", lane0.failures + lane1.failures + 1);
        $finish;
    end

endmodule
