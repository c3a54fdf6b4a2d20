// kohstep step controller

module lna_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic [1:0] step,
    output logic       g_hg,
    output logic       g_m9,
    output logic       g_m18,
    output logic       f_hg,
    output logic       f_m9,
    output logic       f_m18,
    output logic       byp,
    output logic       byp_b,
    output logic       bias_en,
    output logic       buf_en,
    output logic       det_en,
    output logic       brk,
    output logic [1:0] step_now
);

    localparam logic [1:0] BYPASS = 2'd3;

    logic       release_meta;
    logic       run;
    logic [1:0] step_meta;
    logic [1:0] step_sync;
    logic [1:0] step_last;
    logic [1:0] warm;
    logic       ready;
    logic       pending;
    logic [1:0] code;
    logic [1:0] next_code;
    logic [3:0] target;
    logic [3:0] made;
    logic [3:0] line;
    logic       stable;

    // Synchronise the reset release
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {run, release_meta} <= 2'b00;
        else        {run, release_meta} <= {release_meta, 1'b1};

    // Synchronise the step code
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {step_last, step_sync, step_meta} <= '0;
        else        {step_last, step_sync, step_meta} <= {step_sync, step_meta, step};

    assign stable    = step_sync == step_last;
    assign next_code = code + 2'd1;

    // Count three clocks after the release or test mode before taking a code
    // Both compared samples are then taken once run is high and in normal
    // mode. A sample from the clock that meets the release, or left over from
    // the tester clock, is stale and could pass as a stable code.
    assign ready = warm == 2'd3;

    // Choose the target and break on the rising edge
    // After reset in test mode the falling edge of the second clk pulse makes
    // high gain. The first rising edge only sets release_meta, and the second
    // releases run and loads the high-gain target. That load reads the first
    // synchroniser stage, which is safe only because the tester releases
    // rst_n with clk low, and test_en masks it in normal mode.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            warm    <= 2'd0;
            pending <= 1'b0;
            code    <= 2'd0;
            target  <= 4'b0000;
            bias_en <= 1'b0;
            buf_en  <= 1'b0;
            det_en  <= 1'b0;
        end else if (!run) begin
            if (test_en && release_meta) begin
                target  <= 4'b0001;
                bias_en <= 1'b1;
                buf_en  <= 1'b1;
                det_en  <= 1'b1;
            end
        end else if (test_en) begin
            warm    <= 2'd0;
            pending <= 1'b0;
            code    <= next_code;
            target  <= 4'b0001 << next_code;
            bias_en <= 1'b1;
            buf_en  <= next_code != BYPASS;
            det_en  <= 1'b1;
        end else begin
            det_en <= 1'b0;
            if (!ready)
                warm <= warm + 2'd1;
            if (pending) begin
                pending <= 1'b0;
                target  <= 4'b0001 << code;
                bias_en <= code != BYPASS;
                buf_en  <= code != BYPASS;
            end else begin
                // Set the enables from the step in place on every clock.
                // Leaving test mode with the pins at the walk's last step
                // makes nothing new, and the test-mode enables must still drop.
                bias_en <= |target[2:0];
                buf_en  <= |target[2:0];
                if (ready && stable && (step_sync != code || target == 4'b0000)) begin
                    pending <= 1'b1;
                    code    <= step_sync;
                end
            end
        end

    // Make the target on the falling edge
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            made     <= 4'b0000;
            step_now <= 2'd0;
        end else if (pending) begin
            made     <= 4'b0000;
        end else begin
            made     <= target;
            step_now <= code;
        end

    // Drive the step lines
    // Each line is target AND made. A rising edge only ever clears target
    // bits and a falling edge only ever changes made, so every gate below
    // sees one unmasked input change per edge and the outputs cannot glitch.
    assign line  = target & made;
    assign g_hg  = line[0];
    assign g_m9  = line[1];
    assign g_m18 = line[2];
    assign f_hg  = line[0];
    assign f_m9  = line[1];
    assign f_m18 = line[2];
    assign byp   = line[3];
    assign byp_b = ~line[3];
    assign brk   = ~|line;

endmodule
