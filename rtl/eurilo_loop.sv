// Loop logic, fb domain

module eurilo_loop (
    input  logic        clk,
    input  logic        ref_clk,
    input  logic        reset,
    input  logic [4:0]  nint,
    input  logic [15:0] nfrac,
    input  logic [15:0] dtc_gain,
    input  logic [11:0] alpha,
    input  logic [11:0] beta,
    input  logic [7:0]  fine_preset,
    input  logic [4:0]  coarse_preset,
    input  logic        done,
    input  logic        sign,
    input  logic [15:0] q,
    output logic [3:0]  p,
    output logic [6:0]  code,
    output logic [7:0]  fine,
    output logic [4:0]  coarse
);

    logic [15:0]       residue;
    logic signed [6:0] error;
    logic              valid;
    logic [7:0]        fine_next;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [20:0]       integral;
    /* verilator lint_on UNUSEDSIGNAL */

    eurilo_modulator modulator (
        .clk     (clk),
        .rst_n   (1'b1),
        .reset   (reset),
        .nint    (nint),
        .nfrac   (nfrac),
        .shift   (17'sd0),
        .p       (p),
        .residue (residue)
    );

    eurilo_dtc_path dtc_path (
        .clk     (clk),
        .ref_clk (ref_clk),
        .rst_n   (1'b1),
        .reset   (reset),
        .gain    (dtc_gain),
        .residue (residue),
        .dither  (12'sd0),
        .code    (code)
    );

    eurilo_tdc_capture tdc_capture (
        .clk   (clk),
        .rst_n (1'b1),
        .reset (reset),
        .done  (done),
        .sign  (sign),
        .q     (q),
        .error (error),
        .valid (valid)
    );

    eurilo_loop_filter loop_filter (
        .clk       (clk),
        .rst_n     (1'b1),
        .reset     (reset),
        .preset    (fine_preset),
        .alpha     (alpha),
        .beta      (beta),
        .error     (error),
        .valid     (valid),
        .fine_next (fine_next),
        .integral  (integral)
    );

    eurilo_dco_ctrl dco_ctrl (
        .clk           (clk),
        .reset         (reset),
        .fine_preset   (fine_preset),
        .coarse_preset (coarse_preset),
        .fine_next     (fine_next),
        .fine          (fine),
        .coarse        (coarse)
    );

endmodule
