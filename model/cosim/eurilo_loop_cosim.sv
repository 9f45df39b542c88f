// Loop logic for d_cosim

module eurilo_loop_cosim (
    input  logic [19:0] in_bits,
    output logic [24:0] out_bits
);

    // The d_cosim vectors run MSB first, so the first node of each vector
    // on the instance line is the top bit here:
    //   in_bits  = {ref_clk, fb, done, sign, q15 .. q0}
    //   out_bits = {p3 .. p0, code6 .. code0, fine7 .. fine0,
    //               coarse4 .. coarse0, sync}

    logic        ref_clk;
    logic        fb;
    logic        done;
    logic        sign;
    logic [15:0] q;
    logic [3:0]  p;
    logic [6:0]  code;
    logic [7:0]  fine;
    logic [4:0]  coarse;

    int          nint;
    int          nfrac;
    int          dtc_gain;
    int          alpha;
    int          beta;
    int          fine_preset;
    int          coarse_preset;
    int          cancel;
    int          reset_cycles;
    int          restart;
    int          fb_count;
    logic        reset;
    logic        sync_hold;

    assign {ref_clk, fb, done, sign, q} = in_bits;

    // Read the presets from the d_cosim sim_args. Their names are lower
    // case because ngspice folds the netlist, quoted strings included.
    initial begin
        if (!$value$plusargs("nint=%d", nint))
            nint = 29;
        if (!$value$plusargs("nfrac=%d", nfrac))
            nfrac = 32768;
        if (!$value$plusargs("dtcgain=%d", dtc_gain))
            dtc_gain = 68 * 256;
        if (!$value$plusargs("alpha=%d", alpha))
            alpha = 408;
        if (!$value$plusargs("beta=%d", beta))
            beta = 165;
        if (!$value$plusargs("fine=%d", fine_preset))
            fine_preset = 128;
        if (!$value$plusargs("coarse=%d", coarse_preset))
            coarse_preset = 16;
        if (!$value$plusargs("cancel=%d", cancel))
            cancel = 1;
        if (!$value$plusargs("reset_cycles=%d", reset_cycles))
            reset_cycles = 2;
        if (!$value$plusargs("restart=%d", restart))
            restart = 1;
        fb_count = 0;
        sync_hold = restart != 0;
        $display("eurilo_loop_cosim: nint=%0d nfrac=%0d dtcgain=%0d alpha=%0d beta=%0d fine=%0d coarse=%0d cancel=%0d",
                 nint, nfrac, dtc_gain, alpha, beta, fine_preset, coarse_preset, cancel);
    end

    // Hold the synchronous reset for the first fb edges
    always_ff @(posedge fb)
        if (fb_count < reset_cycles)
            fb_count <= fb_count + 1;

    assign reset = fb_count < reset_cycles;

    // Hold the MMD in restart until the first reference edge, unless restart
    // is 0. Its state after the operating point then never depends on the
    // rest of the deck, so fb keeps the same phase in every deck that shares
    // the DCO and that edge.
    always_ff @(posedge ref_clk)
        sync_hold <= 1'b0;

    eurilo_loop loop (
        .clk           (fb),
        .ref_clk       (ref_clk),
        .reset         (reset),
        .nint          (5'(nint)),
        .nfrac         (16'(nfrac)),
        .dtc_gain      (cancel != 0 ? 16'(dtc_gain) : 16'd0),
        .alpha         (12'(alpha)),
        .beta          (12'(beta)),
        .fine_preset   (8'(fine_preset)),
        .coarse_preset (5'(coarse_preset)),
        .done          (done),
        .sign          (sign),
        .q             (q),
        .p             (p),
        .code          (code),
        .fine          (fine),
        .coarse        (coarse)
    );

    // Present the presets until the first fb edges have loaded them, so the
    // DCO and the MMD start on them at time zero
    always_comb begin
        if (reset)
            out_bits = {4'(nint - 16), 7'd0, 8'(fine_preset), 5'(coarse_preset), sync_hold};
        else
            out_bits = {p, code, fine, coarse, sync_hold};
    end

endmodule
