`timescale 1ns/1ps
// Self-checking bench for llatune_cal with a behavioural buffer and comparator.
//
// Amplifier model: the buffer's needed trim is a real x in [0, 64) (its offset in
// trim steps). In trim the open-loop OUT is above VREFH when the trim DAC's effect
// passes x. The half-step unit, on only while cal = 1, moves the trial point by
// half a step so that the SAR rounds: the comparator sees
//     cmp = (trim - 0.5*cal) > x
// sampled on cmpclk's rising edge and held. The SAR keeps the largest code with
// cmp = 0, so the expected result is min(63, floor(x + 0.5)). (With the unit
// added the other way, (trim + 0.5*cal) > x, the SAR would end at floor(x - 0.5),
// a residual of 0.5 to 1.5 steps: the half-step unit must pull OUT down.)
//
// Prints exactly one line "failures = N" at the end.

module tb_llatune_cal;

    localparam real TCLK = 100.0;          // 10 MHz start-up clock

    logic       clk = 1'b0;
    logic       clk_en = 1'b0;
    logic       rst_n = 1'b1;              // driven low at 1 ns: a negedge in 2- and 4-state simulators
    logic [9:0] d = 10'd0;
    logic       cmp;
    logic [9:0] ld;
    logic [5:0] trim;
    logic       cal, nullen, cmpclk, arst, done;

    llatune_cal dut (.clk, .rst_n, .d, .cmp, .ld, .trim, .cal, .nullen, .cmpclk, .arst, .done);

    integer failures = 0;

    // ---------------- clock ----------------
    always begin
        #(TCLK / 2);
        if (clk_en) clk = ~clk;
        else        clk = 1'b0;
    end

    // ---------------- comparator model ----------------
    real    x = 0.0;
    integer stuck = -1;                     // -1 model, 0 or 1 stuck-at
    logic   cmp_q = 1'b0;
    always @(posedge cmpclk)
        cmp_q <= (($itor(trim) - (cal ? 0.5 : 0.0)) > x);
    assign cmp = (stuck < 0) ? cmp_q : stuck[0];

    // ---------------- monitors ----------------
    // The SAR's reset releases through two flops on clk: the sequence proper starts on
    // the third rising edge after rst_n goes high, so the RTL's edge n is SYNC + n here.
    localparam integer SYNC = 2;
    integer edges = 0;          // rising clk edges since rst_n went high
    integer e_nullen, e_cal0, e_done, n_pulses, e_pulse [0:15];
    integer e_trial [0:5];      // edge at which each trial bit was first seen set
    integer bad_width, late_pulse, arst_bad;
    realtime t_edge = -1.0;
    logic   prev_nullen, prev_cal, prev_done, prev_cmpclk;
    logic   seq_bad;

    task automatic clear_monitor();
        edges = 0; e_nullen = -1; e_cal0 = -1; e_done = -1; n_pulses = 0;
        bad_width = 0; late_pulse = 0; arst_bad = 0; seq_bad = 1'b0;
        for (int i = 0; i < 6; i++) e_trial[i] = -1;
        prev_nullen = 1'b0; prev_cal = 1'b1; prev_done = 1'b0; prev_cmpclk = 1'b0;
    endtask

    always @(posedge clk) begin
        t_edge = $realtime;
        if (rst_n) begin
            edges = edges + 1;
            #1;
            if (nullen && !prev_nullen) e_nullen = edges;
            if (!cal && prev_cal)       e_cal0 = edges;
            if (done && !prev_done)     e_done = edges;
            if (cmpclk && !prev_cmpclk) begin
                if (n_pulses < 16) e_pulse[n_pulses] = edges;
                n_pulses = n_pulses + 1;
                if (prev_done || done) late_pulse = late_pulse + 1;
            end
            if (!cmpclk && prev_cmpclk && n_pulses > 0 && n_pulses <= 16)
                if (edges - e_pulse[n_pulses-1] != 1) bad_width = bad_width + 1;
            for (int b = 0; b < 6; b++)
                if (trim[5-b] && e_trial[b] < 0) e_trial[b] = edges;
            // arst: high in reset and the synchroniser's edges, after the sequence's edges
            // 40i+40 .. 40i+44 (i < 5) and 1 .. 4; never at a decision
            if (edges <= 256 && arst !== (((edges - SYNC) <= 0 ||
                                           (((edges - SYNC) % 40) <= 4 && (edges - SYNC) <= 204)) ? 1'b1 : 1'b0))
                arst_bad = arst_bad + 1;
            if (cmpclk && arst) arst_bad = arst_bad + 1;
            // cal stays high and nullen low through the bits; order nullen, cal, done
            if (edges <= SYNC + 240 && (!cal || nullen || done)) seq_bad = 1'b1;
            if (!cal && !nullen) seq_bad = 1'b1;
            if (done && cal) seq_bad = 1'b1;
            if (!done && ld !== 10'd512) seq_bad = 1'b1;
            prev_nullen = nullen; prev_cal = cal; prev_done = done; prev_cmpclk = cmpclk;
        end
    end

    // cmpclk is a registered output: it may change only at a rising clk edge
    integer cmpclk_glitch = 0;
    always @(cmpclk)
        if (rst_n && $realtime != t_edge && $realtime > 0) cmpclk_glitch = cmpclk_glitch + 1;

    // ---------------- helpers ----------------
    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures = failures + 1;
            $display("FAIL %0t: %s", $time, what);
        end
    endtask

    task automatic check_reset_outputs(input string where);
        check(cal === 1'b1 && nullen === 1'b0 && trim === 6'd0 && done === 1'b0 &&
              cmpclk === 1'b0 && arst === 1'b1 && ld === 10'd512,
              $sformatf("%s: reset outputs cal=%b nullen=%b trim=%0d done=%b cmpclk=%b arst=%b ld=%0d",
                        where, cal, nullen, trim, done, cmpclk, arst, ld));
    endtask

    // enter reset (asynchronously, mid-cycle), hold, check the outputs, release
    // rst_n midway between clk edges
    task automatic reset_pulse(input integer hold_cycles);
        #(TCLK * 0.3);
        rst_n = 1'b0;
        #1 check_reset_outputs("in reset");
        d = 10'd77;                           // ld must stay 512 whatever d is
        #1 check(ld === 10'd512, "ld = 512 in reset with d = 77");
        repeat (hold_cycles) @(posedge clk);
        #1 check_reset_outputs("in reset, clock running");
        @(negedge clk);
        clear_monitor();
        rst_n = 1'b1;
    endtask

    // wait for done (or a timeout), then some cycles more
    task automatic wait_done();
        integer n;
        n = 0;
        while (!done && n < 400) begin
            @(posedge clk);
            n = n + 1;
        end
        repeat (50) @(posedge clk);
        #2;
    endtask

    // one full trim from reset; checks the result and the timing
    task automatic trim_once(input real xv, input integer expect_trim, input string tag);
        x = xv;
        reset_pulse(3);
        wait_done();
        check(done === 1'b1, {tag, ": done"});
        check(trim === 6'(expect_trim),
              $sformatf("%s: x=%.2f trim=%0d expected %0d", tag, xv, trim, expect_trim));
    endtask

    function automatic integer expected(input real xv);
        integer e;
        e = $rtoi($floor(xv + 0.5));
        if (e > 63) e = 63;
        if (e < 0)  e = 0;
        return e;
    endfunction

    task automatic check_timing(input string tag);
        check(e_nullen == SYNC + 241, $sformatf("%s: nullen rose at edge %0d, expected %0d", tag, e_nullen, SYNC + 241));
        check(e_cal0 == e_nullen + 8, $sformatf("%s: cal fell at edge %0d, expected nullen+8", tag, e_cal0));
        check(e_done > e_cal0 && e_done <= 256,
              $sformatf("%s: done at edge %0d, expected after cal low and by 256", tag, e_done));
        check(n_pulses == 6, $sformatf("%s: %0d cmpclk pulses, expected 6", tag, n_pulses));
        for (int i = 0; i < 6 && i < n_pulses; i++)
            check(e_pulse[i] == SYNC + 40*i + 39,
                  $sformatf("%s: cmpclk pulse %0d at edge %0d, expected %0d", tag, i, e_pulse[i], SYNC+40*i+39));
        for (int i = 0; i < 6; i++)
            check(e_trial[i] == -1 || e_trial[i] == SYNC + 40*i + 1,
                  $sformatf("%s: trial bit %0d set at edge %0d, expected %0d", tag, 5-i, e_trial[i], SYNC+40*i+1));
        check(bad_width == 0, $sformatf("%s: %0d cmpclk pulses not one cycle wide", tag, bad_width));
        check(late_pulse == 0, $sformatf("%s: cmpclk pulsed after done", tag));
        check(!seq_bad, $sformatf("%s: cal/nullen/done/ld order broken", tag));
        check(cmpclk_glitch == 0, $sformatf("%s: cmpclk changed away from a clk edge", tag));
        check(arst_bad == 0, $sformatf("%s: arst wrong at %0d edges", tag, arst_bad));
    endtask

    // ---------------- tests ----------------
    initial begin
        integer k, e;
        real    xv;
        clear_monitor();
        #1 rst_n = 1'b0;

        // outputs in reset, before any clock
        #10 check_reset_outputs("power-up reset, no clock");
        clk_en = 1'b1;

        // 1. all 64 outcomes, each from both sides
        for (k = 0; k < 64; k++) begin
            xv = k + 0.3;
            trim_once(xv, expected(xv), $sformatf("x=k+0.3 k=%0d", k));
            if (k == 0) check_timing("first trim");
            if (k > 0) begin
                xv = k - 0.3;
                trim_once(xv, expected(xv), $sformatf("x=k-0.3 k=%0d", k));
            end
        end
        // edges of the range and of the rounding
        trim_once(0.0,   0,  "x=0");
        trim_once(0.49,  0,  "x=0.49");
        trim_once(0.51,  1,  "x=0.51");
        trim_once(31.49, 31, "x=31.49");
        trim_once(31.51, 32, "x=31.51");
        trim_once(62.6,  63, "x=62.6");
        trim_once(63.7,  63, "x=63.7");
        trim_once(63.99, 63, "x=63.99");

        // 2. cycle counts on a mid-range trim
        trim_once(17.4, 17, "timing");
        check_timing("timing");
        // the clock keeps running long after done (past any counter wrap): all holds
        repeat (3000) @(posedge clk);
        #2 check(trim === 6'd17 && done === 1'b1 && cal === 1'b0 && nullen === 1'b1 &&
                 cmpclk === 1'b0 && arst === 1'b0, "state held over 3000 cycles after done");
        check(n_pulses == 6 && late_pulse == 0,
              $sformatf("cmpclk pulsed after done (%0d pulses)", n_pulses));

        // 3. comparator stuck at 0 and at 1: done still comes
        stuck = 0;
        trim_once(10.0, 63, "cmp stuck at 0");
        check_timing("cmp stuck at 0");
        stuck = 1;
        trim_once(10.0, 0, "cmp stuck at 1");
        check_timing("cmp stuck at 1");
        stuck = -1;

        // 4. reset in the middle of a trim, then a full trim
        x = 20.3;
        reset_pulse(2);
        repeat (130) @(posedge clk);
        #(TCLK * 0.2);
        rst_n = 1'b0;                         // asynchronous, away from an edge
        #1 check_reset_outputs("reset mid-trim");
        repeat (5) @(posedge clk);
        #1 check_reset_outputs("held in reset mid-trim");
        trim_once(45.7, 46, "after mid-trim reset");
        check_timing("after mid-trim reset");

        // 5. a second trim after a new rst_n pulse, another x
        trim_once(5.2, 5, "second trim");
        check_timing("second trim");

        // 6. clock stopped after done: ld follows d with no clock edge
        x = 38.6;
        d = 10'd900;
        reset_pulse(2);
        repeat (100) @(posedge clk);
        for (k = 0; k < 5; k++) begin         // while trimming, ld = 512 whatever d is
            d = 10'(k * 211 + 3);
            #3 check(ld === 10'd512, $sformatf("ld=%0d while not done (d=%0d)", ld, d));
            @(posedge clk);
        end
        wait_done();
        check(trim === 6'd39, $sformatf("clock-stop trim %0d expected 39", trim));
        @(negedge clk);
        clk_en = 1'b0;                        // the user stops the start-up clock
        #(3 * TCLK);
        begin
            logic [69:0] codes;
            codes = {10'd0, 10'd1023, 10'd512, 10'd511, 10'd341, 10'd682, 10'd256};
            for (int i = 0; i < 7; i++) begin
                d = codes[10*i +: 10];
                #2 check(ld === d, $sformatf("clock stopped: ld=%0d d=%0d", ld, d));
                check(clk === 1'b0, "clock really stopped");
                #(TCLK * 1.7);
            end
        end
        check(done === 1'b1 && cal === 1'b0 && nullen === 1'b1 && cmpclk === 1'b0 &&
              trim === 6'd39, "state held with the clock stopped");
        // a new reset without a clock: back to the trim state at once
        rst_n = 1'b0;
        #1 check_reset_outputs("reset with the clock stopped");
        #(TCLK);
        rst_n = 1'b1;
        #(TCLK);
        check_reset_outputs("released without a clock: stays in trim state");

        $display("failures = %0d", failures);
        $finish;
    end

    // watchdog
    initial begin
        #50ms;
        $display("FAIL watchdog");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
