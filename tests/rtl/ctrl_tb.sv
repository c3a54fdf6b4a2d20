// kohstep controller testbench
`timescale 1ns / 1ps

module ctrl_tb;

    localparam real PERIOD       = 20.0;
    localparam real BREAK_SLACK  = 1.0;
    localparam real TEST_HIGH    = 20.0;
    localparam real TEST_LOW     = 200.0;
    localparam real TESTER_FIRST = 200.0;
    localparam real TESTER_HIGH  = 30.0;
    localparam real TESTER_QUICK = 100.0;
    localparam real TESTER_BIAS  = 1460.0;
    localparam real TESTER_STEP  = 860.0;
    localparam real TESTER_READ  = 20.0;
    localparam real MIN_APART    = 5.0;
    localparam real TIME_LIMIT   = 200000.0;
    localparam int  SKEW_CASES   = 40;
    localparam int  BLIP_CASES   = 20;
    localparam int  BREAK        = -1;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       test_en = 1'b1;
    logic [1:0] step = 2'd2;
    logic       free_run = 1'b0;
    bit         pins_held = 1'b0;

    wire g_hg, g_m9, g_m18, f_hg, f_m9, f_m18, byp, byp_b;
    wire bias_en, buf_en, det_en, brk;
    wire [1:0] step_now;
    int  path;
    int  network_faults;

    lna_ctrl dut (
        .clk, .rst_n, .test_en, .step,
        .g_hg, .g_m9, .g_m18, .f_hg, .f_m9, .f_m18, .byp, .byp_b,
        .bias_en, .buf_en, .det_en, .brk, .step_now
    );

    lna_switches network (
        .clk, .rst_n, .test_en,
        .g_hg, .g_m9, .g_m18, .f_hg, .f_m9, .f_m18, .byp, .byp_b,
        .bias_en, .buf_en, .det_en, .brk, .step_now,
        .path, .faults (network_faults)
    );

    wire [13:0] outs = {step_now, brk, det_en, buf_en, bias_en, byp_b, byp,
                        f_m18, f_m9, f_hg, g_m18, g_m9, g_hg};

    int          failures = 0;
    bit          watch = 1'b0;
    bit          after_reset = 1'b1;
    realtime     changed_at [0:13];
    logic [13:0] outs_last;
    int          path_last = BREAK;
    realtime     broke_at = 0.0;
    int          made_count = 0;
    int          made_log [0:63];
    int          seed = 7;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %t: %s", $realtime, what);
    endtask

    // Run the free clock in normal mode
    always begin
        #(PERIOD / 2);
        if (free_run) clk = ~clk;
    end

    // Stop a run that hangs
    // A stopped run prints no count, which the make target counts as a failure.
    initial begin
        #(TIME_LIMIT);
        $display("ctrl_tb: stopped at the time limit of %.0f ns", TIME_LIMIT);
        $finish;
    end

    // Flag unknown outputs and glitches
    initial for (int i = 0; i < 14; i++) changed_at[i] = -100.0;

    always @(outs) begin
        if (watch) begin
            if ($isunknown(outs))
                fail($sformatf("unknown output %b", outs));
            for (int i = 0; i < 14; i++)
                if (outs[i] !== outs_last[i]) begin
                    if ($realtime - changed_at[i] < MIN_APART)
                        fail($sformatf("output bit %0d changed twice within %.1f ns", i, MIN_APART));
                    changed_at[i] = $realtime;
                end
        end
        outs_last = outs;
    end

    always @(clk) begin
        #5;
        if (watch && $isunknown(outs))
            fail($sformatf("unknown output %b", outs));
    end

    // Log every make and time every break
    // A make must follow a break, and in normal mode the break lasts one
    // clock cycle, from one falling edge to the next.
    always @(path) begin
        if (watch && path >= 0) begin
            if (path_last >= 0)
                fail($sformatf("step changed %0d to %0d without a break", path_last, path));
            else if (path_last == BREAK) begin
                if (!after_reset && !test_en &&
                    ($realtime - broke_at < PERIOD - BREAK_SLACK ||
                     $realtime - broke_at > PERIOD + BREAK_SLACK))
                    fail($sformatf("break lasted %.1f ns, not one cycle", $realtime - broke_at));
                after_reset = 1'b0;
                made_log[made_count % 64] = path;
                made_count++;
            end
        end
        if (watch && path == BREAK && path_last >= 0)
            broke_at = $realtime;
        path_last = path;
    end

    always @(negedge rst_n) after_reset = 1'b1;

    // Compare the outputs with one step
    task automatic expect_state(input string where, input int made, input bit bias,
                                input bit buffer, input bit detector);
        if (path != made || brk !== (made < 0) ||
            bias_en !== bias || buf_en !== buffer || det_en !== detector ||
            (made >= 0 && step_now !== made[1:0]))
            fail($sformatf("%s: path %0d brk %b bias %b buf %b det %b step_now %0d, expected step %0d bias %b buf %b det %b",
                           where, path, brk, bias_en, buf_en, det_en, step_now,
                           made, bias, buffer, detector));
    endtask

    function automatic int walk_step(input int pulse);
        return pulse < 2 ? BREAK : (pulse - 2) % 4;
    endfunction

    // Give one quick tester pulse and check the break and the make
    task automatic tester_pulse(input int pulse, input int made);
        bit on;
        on = made >= 0;
        if (!pins_held)
            step = $urandom(seed);
        clk = 1'b1;
        #(TEST_HIGH / 2);
        expect_state($sformatf("pulse %0d break", pulse), BREAK, on, on && made != 3, on);
        #(TEST_HIGH / 2);
        clk = 1'b0;
        #(TEST_LOW * 3 / 4);
        expect_state($sformatf("pulse %0d made", pulse), made, on, on && made != 3, on);
        #(TEST_LOW / 4);
    endtask

    // Give one pulse as the tester procedure does and read while clk is low
    // The step must be made within one reading interval of the falling edge
    // and must not move again before the next pulse.
    task automatic procedure_pulse(input int pulse, input real period);
        int  made;
        bit  on;
        real low;
        low = period - TESTER_HIGH;
        made = walk_step(pulse);
        on = made >= 0;
        step = $urandom(seed);
        clk = 1'b1;
        #(TESTER_HIGH / 2);
        expect_state($sformatf("tester pulse %0d, clk high", pulse), BREAK,
                     on, on && made != 3, on);
        #(TESTER_HIGH / 2);
        clk = 1'b0;
        for (real waited = TESTER_READ; waited < low; waited += TESTER_READ) begin
            #(TESTER_READ);
            expect_state($sformatf("tester pulse %0d, %.0f ns after its falling edge", pulse, waited),
                         made, on, on && made != 3, on);
        end
        #(low - TESTER_READ * $floor(low / TESTER_READ));
    endtask

    // Change the step pins in normal mode and wait for the make
    task automatic normal_step(input logic [1:0] to);
        step = to;
        repeat (10) @(posedge clk);
        #(PERIOD / 4);
        expect_state($sformatf("normal step %0d", to), to, to != 3, to != 3, 1'b0);
    endtask

    // Reset and walk in test mode with the pins held
    task automatic walk_from_reset(input int pulses, input logic [1:0] pins);
        test_en = 1'b1;
        rst_n = 1'b0;
        pins_held = 1'b1;
        step = pins;
        #50 rst_n = 1'b1;
        #50;
        for (int pulse = 1; pulse <= pulses; pulse++)
            tester_pulse(pulse, walk_step(pulse));
    endtask

    // Leave test mode on the free clock and check the step that follows
    // The test-mode enables must drop on the first clock even when the pins
    // ask for the step already made, since no new make is pending then.
    task automatic leave_test(input string where, input int made, input int to);
        int first;
        first = made_count;
        test_en = 1'b0;

        // Start the clock a quarter period later to keep its first edge
        // clear of test_en in the gate netlist
        #(PERIOD / 4) free_run = 1'b1;
        @(posedge clk) #(PERIOD / 4);
        expect_state({where, ", first clock"}, made, made != 3, made != 3, 1'b0);
        repeat (10) @(posedge clk);
        #(PERIOD / 4);
        expect_state(where, to, to != 3, to != 3, 1'b0);
        if (made_count != first + (to != made))
            fail($sformatf("%s: %0d steps made, expected %0d", where, made_count - first, to != made));
        @(negedge clk) free_run = 1'b0;
    endtask

    // Change two step bits on either side of one rising edge
    // The first bit moves lead ns before the edge and the second lag ns
    // after it, so exactly one edge samples the code in between.
    task automatic skewed_change(input int trial, input logic [1:0] to, input bit low_first,
                                 input real lead, input real lag);
        logic [1:0] from;
        int first;
        from = step;
        first = made_count;
        @(posedge clk);
        #(PERIOD - lead);
        if (low_first) step[0] = to[0];
        else           step[1] = to[1];
        #(lead + lag);
        if (low_first) step[1] = to[1];
        else           step[0] = to[0];
        repeat (10) @(posedge clk);
        #(PERIOD / 4);
        expect_state($sformatf("skew trial %0d (%b to %b)", trial, from, to), to, to != 3, to != 3, 1'b0);
        if (made_count != first + 1)
            fail($sformatf("skew trial %0d (%b to %b) made %0d steps, the first %0d, expected 1",
                           trial, from, to, made_count - first, made_log[first % 64]));
        else if (made_log[first % 64] != to)
            fail($sformatf("skew trial %0d (%b to %b) made step %0d", trial, from, to, made_log[first % 64]));
    endtask

    initial begin
        // Assert reset with the clock stopped
        // Outputs are watched from 10 ns on, because the gate netlist needs a
        // few unit delays to bring them out of their unknown power-up state.
        $timeformat(-9, 1, " ns", 10);
        $display("ctrl_tb: reset");
        #1 rst_n = 1'b0;
        #10 watch = 1'b1;
        #39 expect_state("reset", BREAK, 1'b0, 1'b0, 1'b0);
        if ($isunknown(outs))
            fail($sformatf("unknown output in reset %b", outs));

        // Clock the controller in reset
        $display("ctrl_tb: clock in reset");
        for (int cycle = 0; cycle < 8; cycle++) begin
            step = $urandom(seed);
            test_en = cycle % 4 < 2;
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 4) expect_state($sformatf("reset, clock %0d high", cycle), BREAK, 1'b0, 1'b0, 1'b0);
            #(PERIOD / 4) clk = 1'b0;
            #(PERIOD / 4) expect_state($sformatf("reset, clock %0d low", cycle), BREAK, 1'b0, 1'b0, 1'b0);
        end
        test_en = 1'b1;
        #50;

        // Release reset and pulse as the tester procedure does
        // The timing is the walk bench's. The tester then drives the step
        // pins to 11 and leaves test mode in bypass with every bias off.
        $display("ctrl_tb: tester procedure");
        rst_n = 1'b1;
        #(TESTER_FIRST);
        expect_state("tester release", BREAK, 1'b0, 1'b0, 1'b0);
        procedure_pulse(1, TESTER_QUICK);
        procedure_pulse(2, TESTER_BIAS);
        for (int pulse = 3; pulse <= 5; pulse++)
            procedure_pulse(pulse, TESTER_STEP);
        step = 2'd3;
        leave_test("tester left test mode in bypass", 3, 3);
        if ($isunknown(outs))
            fail($sformatf("unknown output after the tester procedure %b", outs));

        // Walk the steps in test mode
        $display("ctrl_tb: test-mode walk");
        test_en = 1'b1;
        rst_n = 1'b0;
        #50 rst_n = 1'b1;
        #50;
        for (int pulse = 1; pulse <= 10; pulse++)
            tester_pulse(pulse, walk_step(pulse));

        // Reset with a step made
        $display("ctrl_tb: reset while made");
        rst_n = 1'b0;
        #5 expect_state("reset while made", BREAK, 1'b0, 1'b0, 1'b0);
        #45 rst_n = 1'b1;
        #50;
        for (int pulse = 1; pulse <= 3; pulse++)
            tester_pulse(pulse, walk_step(pulse));

        // Reset in a break
        $display("ctrl_tb: reset in a break");
        clk = 1'b1;
        #10 rst_n = 1'b0;
        #5 expect_state("reset in a break", BREAK, 1'b0, 1'b0, 1'b0);
        #5 clk = 1'b0;

        // Release reset in normal mode
        $display("ctrl_tb: normal mode");
        test_en = 1'b0;
        step = 2'd2;
        free_run = 1'b1;
        #107.3 rst_n = 1'b1;
        @(posedge clk) #(PERIOD / 4);
        expect_state("normal release", BREAK, 1'b0, 1'b0, 1'b0);
        repeat (10) @(posedge clk);
        #(PERIOD / 4);
        expect_state("normal first step", 2, 1'b1, 1'b1, 1'b0);

        // Assert reset between two edges of the free clock
        $display("ctrl_tb: reset on the free clock");
        @(posedge clk) #(PERIOD / 8) rst_n = 1'b0;
        #(PERIOD / 4) expect_state("reset between edges", BREAK, 1'b0, 1'b0, 1'b0);

        // Release reset while the step pins settle
        // The first edge after the release samples a passing code of 0, which
        // must not be taken for a stable one against the reset value.
        $display("ctrl_tb: normal release with settling pins");
        step = 2'd0;
        #(PERIOD * 2.3) rst_n = 1'b1;
        begin
            int first;
            first = made_count;
            @(posedge clk) #2 step = 2'd1;
            repeat (12) @(posedge clk);
            #(PERIOD / 4);
            expect_state("settled release", 1, 1'b1, 1'b1, 1'b0);
            if (made_count != first + 1 || made_log[first % 64] != 1)
                fail($sformatf("release made %0d steps, the first %0d, expected step 1 alone",
                               made_count - first, made_log[first % 64]));
        end

        // Change between every pair of steps in normal mode
        $display("ctrl_tb: every step change in normal mode");
        for (int from = 0; from < 4; from++)
            for (int to = 0; to < 4; to++) begin
                int first;
                normal_step(from[1:0]);
                first = made_count;
                normal_step(to[1:0]);
                if (made_count != first + (from != to))
                    fail($sformatf("step %0d to %0d made %0d steps, expected %0d",
                                   from, to, made_count - first, from != to));
                else if (from != to && made_log[first % 64] != to)
                    fail($sformatf("step %0d to %0d made step %0d", from, to, made_log[first % 64]));
            end

        // Skew the step bits across clock edges
        $display("ctrl_tb: skewed step bits, 01 and 10");
        normal_step(2'd1);
        for (int trial = 0; trial < SKEW_CASES; trial++)
            skewed_change(trial, ~step, (trial / 2) % 2, 1.0 + (trial % 8) * 1.1,
                          1.0 + ((trial / 8) % 5) * 2.0);
        $display("ctrl_tb: skewed step bits, 00 and 11");
        normal_step(2'd0);
        for (int trial = 0; trial < SKEW_CASES; trial++)
            skewed_change(trial, ~step, (trial / 2) % 2, 1.0 + (trial % 8) * 1.1,
                          1.0 + ((trial / 8) % 5) * 2.0);

        // Ignore blips shorter than a cycle
        $display("ctrl_tb: step blips");
        for (int trial = 0; trial < BLIP_CASES; trial++) begin
            logic [1:0] held;
            int  first;
            held = step;
            first = made_count;
            #(($urandom(seed) % 200) / 10.0);
            step = held ^ (2'd1 << (trial % 2));
            #(PERIOD / 2 + 1.0);
            step = held;
            repeat (6) @(posedge clk);
            if (made_count != first)
                fail($sformatf("blip trial %0d made a step", trial));
        end

        // Hold a step without breaks
        $display("ctrl_tb: quiet step");
        begin
            int first;
            first = made_count;
            repeat (50) @(posedge clk);
            if (made_count != first || brk !== 1'b0)
                fail("a held step was broken");
        end

        // Leave test mode at the walk's last step
        @(negedge clk) free_run = 1'b0;
        $display("ctrl_tb: leave test mode in bypass");
        walk_from_reset(5, 2'd3);
        leave_test("left test mode in bypass", 3, 3);
        $display("ctrl_tb: leave test mode in high gain");
        walk_from_reset(6, 2'd0);
        leave_test("left test mode in high gain", 0, 0);
        $display("ctrl_tb: leave test mode in the 9 dB step");
        walk_from_reset(3, 2'd1);
        leave_test("left test mode in 9 dB", 1, 1);
        $display("ctrl_tb: leave test mode in the 18 dB step");
        walk_from_reset(4, 2'd2);
        leave_test("left test mode in 18 dB", 2, 2);

        // Leave test mode for another step
        $display("ctrl_tb: leave test mode for another step");
        walk_from_reset(4, 2'd1);
        leave_test("left test mode for 9 dB", 2, 1);

        // Leave test mode right after a pin change
        // The last tester pulses sampled 11, so a stale stable code must not
        // make bypass on the way to high gain.
        $display("ctrl_tb: leave test mode after a pin change");
        walk_from_reset(5, 2'd3);
        step = 2'd0;
        tester_pulse(6, walk_step(6));
        leave_test("left test mode after a pin change", 0, 0);

        #100;
        $display("ctrl_tb: %0d checks failed in the bench, %0d in the switch network",
                 failures, network_faults);
        $display("failures = %0d", failures + network_faults);
        $finish;
    end

endmodule
