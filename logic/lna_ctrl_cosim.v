// Controller wrapper for d_cosim
`timescale 1ns / 1ps

module lna_ctrl_cosim (
    input  wire [0:4]  pins_in,
    output wire [0:13] pins_out
);

    wire [0:13] lines;

    // Filter the outputs
    // The unit-delay netlist can glitch for zero time when two paths have
    // the same delay. Without this inertial 300 ps, about a kit buffer's
    // delay, the walk stopped at a make with a time step too small.
    assign #0.3 pins_out = lines;

    lna_ctrl ctrl (
        .clk      (pins_in[0]),
        .rst_n    (pins_in[1]),
        .test_en  (pins_in[2]),
        .step     ({pins_in[4], pins_in[3]}),
        .g_hg     (lines[0]),
        .g_m9     (lines[1]),
        .g_m18    (lines[2]),
        .f_hg     (lines[3]),
        .f_m9     (lines[4]),
        .f_m18    (lines[5]),
        .byp      (lines[6]),
        .byp_b    (lines[7]),
        .bias_en  (lines[8]),
        .buf_en   (lines[9]),
        .det_en   (lines[10]),
        .brk      (lines[11]),
        .step_now ({pins_out[13], pins_out[12]})
    );

endmodule
