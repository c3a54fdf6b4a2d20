// Controller wrapper for d_cosim
`timescale 1ns / 1ps

module lna_ctrl_cosim (
    input  wire [0:4]  pins_in,
    output wire [0:13] pins_out
);

    lna_ctrl ctrl (
        .clk      (pins_in[0]),
        .rst_n    (pins_in[1]),
        .test_en  (pins_in[2]),
        .step     ({pins_in[4], pins_in[3]}),
        .g_hg     (pins_out[0]),
        .g_m9     (pins_out[1]),
        .g_m18    (pins_out[2]),
        .f_hg     (pins_out[3]),
        .f_m9     (pins_out[4]),
        .f_m18    (pins_out[5]),
        .byp      (pins_out[6]),
        .byp_b    (pins_out[7]),
        .bias_en  (pins_out[8]),
        .buf_en   (pins_out[9]),
        .det_en   (pins_out[10]),
        .brk      (pins_out[11]),
        .step_now ({pins_out[13], pins_out[12]})
    );

endmodule
