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
    logic [15:0]       residue_next;
    logic [3:0]        low_plus;
    logic [3:0]        low_minus;
    logic [3:0]        high_plus;
    logic [3:0]        high_minus;
    logic              positive;
    logic              saturated;
    logic signed [6:0] error_copy;
    logic [3:0]        low_plus_copy;
    logic [3:0]        low_minus_copy;
    logic [3:0]        high_up_copy;
    logic [3:0]        high_down_copy;
    logic              positive_n;
    logic              high_negative;
    logic              high_negative_n;
    /* verilator lint_on UNUSEDSIGNAL */

    // The decoded conversion is registered on fb as in eurilo_logic, so the
    // fine code moves two fb edges after its conversion. The modulator and
    // the DTC path keep the first design's timing, which gives the same code
    // for each reference edge and keeps the bench's reference placement.
    eurilo_modulator #(
        .PIPELINED (1'b0)
    ) modulator (
        .clk          (clk),
        .rst_n        (1'b1),
        .reset        (reset),
        .nint         (nint),
        .nfrac        (nfrac),
        .shift        (17'sd0),
        .p            (p),
        .residue      (residue),
        .residue_next (residue_next)
    );

    eurilo_dtc_path #(
        .PIPELINED (1'b0)
    ) dtc_path (
        .clk     (clk),
        .ref_clk (ref_clk),
        .rst_n   (1'b1),
        .reset   (reset),
        .gain    (dtc_gain),
        .residue (residue),
        .dither  (12'sd0),
        .code    (code)
    );

    eurilo_tdc_capture #(
        .PIPELINED (1'b1)
    ) tdc_capture (
        .clk          (clk),
        .rst_n        (1'b1),
        .reset        (reset),
        .done         (done),
        .sign         (sign),
        .q            (q),
        .error        (error),
        .error_copy   (error_copy),
        .valid        (valid),
        .saturated    (saturated),
        .low_plus     (low_plus),
        .low_minus    (low_minus),
        .high_plus    (high_plus),
        .high_minus   (high_minus),
        .positive     (positive),
        .high_negative   (high_negative),
        .low_plus_copy   (low_plus_copy),
        .low_minus_copy  (low_minus_copy),
        .high_up_copy    (high_up_copy),
        .high_down_copy  (high_down_copy),
        .positive_n      (positive_n),
        .high_negative_n (high_negative_n)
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
