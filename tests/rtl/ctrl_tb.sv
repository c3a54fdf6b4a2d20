// kohstep controller testbench
`timescale 1ns / 1ps

module ctrl_tb;

    localparam real PERIOD     = 20.0;
    localparam real TEST_HIGH  = 20.0;
    localparam real TEST_LOW   = 200.0;
    localparam real MIN_APART  = 5.0;
    localparam int  SKEW_CASES = 40;
    localparam int  BLIP_CASES = 20;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       test_en = 1'b1;
    logic [1:0] step = 2'd2;
    logic       free_run = 1'b0;
    bit         pins_held = 1'b0;

    wire g_hg, g_m9, g_m18, f_hg, f_m9, f_m18, byp, byp_b;
    wire bias_en, buf_en, det_en, brk;
    wire [1:0] step_now;

    lna_ctrl dut (
        .clk, .rst_n, .test_en, .step,
        .g_hg, .g_m9, .g_m18, .f_hg, .f_m9, .f_m18, .byp, .byp_b,
        .bias_en, .buf_en, .det_en, .brk, .step_now
    );

    wire [3:0]  lines = {byp, g_m18, g_m9, g_hg};
    wire [13:0] outs  = {step_now, brk, det_en, buf_en, bias_en, byp_b, byp,
                         f_m18, f_m9, f_hg, g_m18, g_m9, g_hg};

    int       failures = 0;
    bit       watch = 1'b0;
    bit       after_reset = 1'b1;
    realtime  changed_at [0:13];
    logic [13:0] outs_last;
    logic [3:0]  lines_last = 4'b0000;
    realtime  broke_at = 0.0;
    int       made_count = 0;
    int       made_log [0:63];
    int       seed = 7;

    function automatic int code_of(input logic [3:0] onehot);
        case (onehot)
            4'b0001: return 0;
            4'b0010: return 1;
            4'b0100: return 2;
            4'b1000: return 3;
            default: return -1;
        endcase
    endfunction

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %t: %s", $realtime, what);
    endtask

    // Run the free clock in normal mode
    always begin
        #(PERIOD / 2);
        if (free_run) clk = ~clk;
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

    // Check break-before-make on every line change
    always @(lines) begin
        if (watch && !$isunknown(lines)) begin
            if ($countones(lines) > 1)
                fail($sformatf("two steps made at once (%b)", lines));
            if (lines != 0 && lines_last != 0)
                fail($sformatf("step changed %b to %b without a break", lines_last, lines));
            if (lines != 0 && lines_last == 0) begin
                if (!after_reset && !test_en && ($realtime - broke_at < PERIOD - 2.0 ||
                                                 $realtime - broke_at > PERIOD + 2.0))
                    fail($sformatf("break lasted %.1f ns, not one cycle", $realtime - broke_at));
                after_reset = 1'b0;
                if (made_count < 64) made_log[made_count] = code_of(lines);
                made_count++;
            end
            if (lines == 0 && lines_last != 0)
                broke_at = $realtime;
        end
        lines_last = lines;
    end

    always @(negedge rst_n) after_reset = 1'b1;

    // Check line consistency between edges
    always @(clk) begin
        #5;
        if (watch && $isunknown(outs))
            fail($sformatf("unknown output %b", outs));
        else if (watch) begin
            if ({f_hg, f_m9, f_m18} !== {g_hg, g_m9, g_m18})
                fail("feedback lines differ from gate lines");
            if (byp_b !== ~byp)
                fail("byp_b is not the complement of byp");
            if (brk !== (lines == 0))
                fail($sformatf("brk is %b with lines %b", brk, lines));
        end
    end

    // Compare the outputs with one step
    task automatic expect_state(input string where, input int made, input bit bias,
                                input bit buffer, input bit detector);
        logic [3:0] want_lines;
        want_lines = made < 0 ? 4'b0000 : 4'b0001 << made;
        if (lines !== want_lines || brk !== (made < 0) ||
            bias_en !== bias || buf_en !== buffer || det_en !== detector ||
            (made >= 0 && step_now !== made[1:0]))
            fail($sformatf("%s: lines %b brk %b bias %b buf %b det %b step_now %0d, expected step %0d bias %b buf %b det %b",
                           where, lines, brk, bias_en, buf_en, det_en, step_now,
                           made, bias, buffer, detector));
    endtask

    // Give one tester pulse and check the break and the make
    task automatic tester_pulse(input int pulse, input int made);
        bit on;
        on = made >= 0;
        if (!pins_held)
            step = $urandom(seed);
        clk = 1'b1;
        #(TEST_HIGH / 2);
        expect_state($sformatf("pulse %0d break", pulse), -1, on, on && made != 3, on);
        #(TEST_HIGH / 2);
        clk = 1'b0;
        #(TEST_LOW * 3 / 4);
        expect_state($sformatf("pulse %0d made", pulse), made, on, on && made != 3, on);
        #(TEST_LOW / 4);
    endtask

    function automatic int walk_step(input int pulse);
        return pulse < 2 ? -1 : (pulse - 2) % 4;
    endfunction

    // Change the step pins in normal mode and wait for the make
    task automatic normal_step(input logic [1:0] to);
        step = to;
        repeat (8) @(posedge clk);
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

    initial begin
        // Assert reset with the clock stopped
        // Outputs are watched from 10 ns on, because the gate netlist needs a
        // few unit delays to bring them out of their unknown power-up state.
        $timeformat(-9, 1, " ns", 10);
        $display("ctrl_tb: reset");
        #1 rst_n = 1'b0;
        #10 watch = 1'b1;
        #39 expect_state("reset", -1, 1'b0, 1'b0, 1'b0);

        // Walk the steps in test mode
        $display("ctrl_tb: test-mode walk");
        #50 rst_n = 1'b1;
        #50;
        for (int pulse = 1; pulse <= 10; pulse++)
            tester_pulse(pulse, walk_step(pulse));

        // Reset with a step made
        $display("ctrl_tb: reset while made");
        rst_n = 1'b0;
        #5 expect_state("reset while made", -1, 1'b0, 1'b0, 1'b0);
        #45 rst_n = 1'b1;
        #50;
        for (int pulse = 1; pulse <= 3; pulse++)
            tester_pulse(pulse, walk_step(pulse));

        // Reset in a break
        $display("ctrl_tb: reset in a break");
        clk = 1'b1;
        #10 rst_n = 1'b0;
        #5 expect_state("reset in a break", -1, 1'b0, 1'b0, 1'b0);
        #5 clk = 1'b0;

        // Release reset in normal mode
        $display("ctrl_tb: normal mode");
        test_en = 1'b0;
        step = 2'd2;
        free_run = 1'b1;
        #107.3 rst_n = 1'b1;
        @(posedge clk) #(PERIOD / 4);
        expect_state("normal release", -1, 1'b0, 1'b0, 1'b0);
        repeat (8) @(posedge clk);
        #(PERIOD / 4);
        expect_state("normal first step", 2, 1'b1, 1'b1, 1'b0);

        // Release reset while the step pins settle
        // The first edge after the release samples a passing code of 0, which
        // must not be taken for a stable one against the reset value.
        $display("ctrl_tb: normal release with settling pins");
        rst_n = 1'b0;
        step = 2'd0;
        #(PERIOD * 2.3) rst_n = 1'b1;
        begin
            int first;
            first = made_count;
            @(posedge clk) #2 step = 2'd1;
            repeat (10) @(posedge clk);
            #(PERIOD / 4);
            expect_state("settled release", 1, 1'b1, 1'b1, 1'b0);
            if (made_count != first + 1 || made_log[first % 64] != 1)
                fail($sformatf("release made %0d steps, the first %0d, expected step 1 alone",
                               made_count - first, made_log[first % 64]));
        end

        // Change steps in normal mode
        normal_step(2'd0);
        normal_step(2'd3);
        normal_step(2'd1);
        normal_step(2'd2);
        normal_step(2'd3);
        normal_step(2'd0);

        // Skew the step bits across clock edges
        $display("ctrl_tb: skewed step bits");
        for (int trial = 0; trial < SKEW_CASES; trial++) begin
            logic [1:0] from, to;
            real offset, skew;
            int  first;
            from = step;
            to = {~from[1], ~from[0]};
            offset = ($urandom(seed) % 200) / 10.0;
            skew = 1.0 + ($urandom(seed) % 180) / 10.0;
            #(offset);
            first = made_count;
            if (trial % 2) begin
                step[0] = to[0];
                #(skew) step[1] = to[1];
            end else begin
                step[1] = to[1];
                #(skew) step[0] = to[0];
            end
            repeat (8) @(posedge clk);
            #(PERIOD / 4);
            expect_state($sformatf("skew trial %0d", trial), to, to != 3, to != 3, 1'b0);
            if (made_count != first + 1)
                fail($sformatf("skew trial %0d made %0d steps, expected 1", trial, made_count - first));
            else if (made_log[first % 64] != to)
                fail($sformatf("skew trial %0d made step %0d, expected %0d", trial, made_log[first % 64], to));
            if (made_count >= 60) made_count = 0;
        end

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
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
