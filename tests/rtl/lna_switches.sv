// kohstep switch network model
`timescale 1ns / 1ps

module lna_switches #(
    parameter real SETTLE = 4.0
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic       g_hg,
    input  logic       g_m9,
    input  logic       g_m18,
    input  logic       f_hg,
    input  logic       f_m9,
    input  logic       f_m18,
    input  logic       byp,
    input  logic       byp_b,
    input  logic       bias_en,
    input  logic       buf_en,
    input  logic       det_en,
    input  logic       brk,
    input  logic [1:0] step_now,
    output int         path,
    output int         faults
);

    localparam int BREAK = -1;
    localparam int SHORT = -2;

    logic [2:0]  devices;
    logic [2:0]  feedback;
    logic [6:0]  switches;
    logic [9:0]  support;
    logic        mode;

    // Gather the lines
    // Icarus 13 reports every concatenation as unknown in $isunknown, so
    // only named vectors are tested.
    assign devices  = {g_m18, g_m9, g_hg};
    assign feedback = {f_m18, f_m9, f_hg};
    assign switches = {byp, feedback, devices};
    assign support  = {rst_n, test_en, byp_b, brk, bias_en, buf_en, det_en, step_now};

    initial faults = 0;

    task automatic fault(input string what);
        faults++;
        $display("FAIL at %t: switch network: %s", $realtime, what);
    endtask

    function automatic int device_of(input logic [2:0] onehot);
        case (onehot)
            3'b001:  return 0;
            3'b010:  return 1;
            3'b100:  return 2;
            default: return -1;
        endcase
    endfunction

    // Decode the path from antenna to OUT
    // An input device and its divider follow g_*, the feedback resistor
    // follows f_*, and byp closes both bypass switches. Any overlap of two of
    // them shorts the antenna node to a second path, so it is a fault at
    // once, with no settling time.
    always @* begin
        if ($isunknown(switches))
            path = SHORT;
        else if ($countones(devices) > 1 || $countones(feedback) > 1 ||
                 devices != feedback || (byp && devices != 3'b000))
            path = SHORT;
        else if (byp)
            path = 3;
        else if (devices == 3'b000)
            path = BREAK;
        else
            path = device_of(devices);
    end

    always @(path)
        if (path == SHORT && rst_n === 1'b1)
            fault($sformatf("lines g %b f %b byp %b %s", devices, feedback, byp,
                            $isunknown(switches) ? "are unknown" : "connect two paths"));

    // Track the mode that the last rising edge registered
    always @(posedge clk or negedge rst_n)
        if (!rst_n) mode <= 1'b0;
        else        mode <= test_en;

    // Check the supporting lines once they settle after each edge
    // Mhold (brk) must hold the load current exactly when no input device
    // is on, the load is off (byp_b low) only in bypass, and each enable
    // must suit the path that is made.
    task automatic check_settled();
        if ($isunknown(support)) begin
            fault($sformatf("unknown line (byp_b %b brk %b bias %b buf %b det %b step_now %b)",
                            byp_b, brk, bias_en, buf_en, det_en, step_now));
            return;
        end
        if (byp_b !== ~byp)
            fault($sformatf("byp_b %b with byp %b", byp_b, byp));
        if (brk !== (devices == 3'b000 && !byp))
            fault($sformatf("brk %b with path %0d", brk, path));
        if (!rst_n) begin
            if (path != BREAK || bias_en || buf_en || det_en)
                fault($sformatf("reset with path %0d bias %b buf %b det %b",
                                path, bias_en, buf_en, det_en));
        end else if (path >= 0) begin
            if (step_now != path[1:0])
                fault($sformatf("step_now %0d with path %0d", step_now, path));
            if (bias_en != (path != 3 || mode))
                fault($sformatf("bias_en %b in step %0d, test mode %b", bias_en, path, mode));
            if (buf_en != (path != 3))
                fault($sformatf("buf_en %b in step %0d", buf_en, path));
            if (det_en != mode)
                fault($sformatf("det_en %b in step %0d, test mode %b", det_en, path, mode));
        end else if (path == BREAK && !mode && det_en)
            fault("det_en high in a break in normal mode");
    endtask

    always @(clk or rst_n)
        fork
            #(SETTLE) check_settled();
        join_none

endmodule
