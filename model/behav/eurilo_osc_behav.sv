// Behavioural DCO, buffer and MMD for d_cosim

`timescale 1ps / 1fs

module eurilo_osc_behav (
    input  logic [17:0] in_bits,
    output logic [0:0]  out_bits
);

    // The d_cosim vectors run MSB first:
    //   in_bits  = {p3 .. p0, coarse4 .. coarse0, fine7 .. fine0, sync}
    //   out_bits = {fb}

    logic [3:0] p;
    logic [4:0] coarse;
    logic [7:0] fine;
    logic       sync;
    logic       fb;

    real frequency_preset;
    real fine_preset;
    real coarse_preset;
    real fine_gain;
    real coarse_gain;
    real mmd_delay;
    real frequency;
    real period;

    logic dco_clk;

    assign {p, coarse, fine, sync} = in_bits;
    assign out_bits = fb;

    // Read the fit of this corner (Hz, Hz a code, ps). The names are lower
    // case because ngspice folds the netlist.
    initial begin
        if (!$value$plusargs("frequency=%f", frequency_preset))
            frequency_preset = 2.95e9;
        if (!$value$plusargs("fine_preset=%f", fine_preset))
            fine_preset = 128.0;
        if (!$value$plusargs("coarse_preset=%f", coarse_preset))
            coarse_preset = 16.0;
        if (!$value$plusargs("fine_gain=%f", fine_gain))
            fine_gain = 113.0e3;
        if (!$value$plusargs("coarse_gain=%f", coarse_gain))
            coarse_gain = 12.7e6;
        if (!$value$plusargs("mmd_delay=%f", mmd_delay))
            mmd_delay = 60.0;
        $display("eurilo_osc_behav: frequency=%0.1f fine_preset=%0.0f fine_gain=%0.1f",
                 frequency_preset, fine_preset, fine_gain);

        dco_clk = 1'b0;
    end

    // Step the DCO one period at a time at the codes' frequency. The DCO's
    // fine settling (under 9 ns) is left out.
    always begin
        frequency = frequency_preset - fine_gain * (real'(fine) - fine_preset)
                    - coarse_gain * (real'(coarse) - coarse_preset);
        period = 1.0e12 / frequency;
        #(period / 2.0);
        dco_clk = 1'b1;
        #(period / 2.0);
        dco_clk = 1'b0;
    end

    eurilo_mmd_behav mmd (
        .clk   (dco_clk),
        .p     (p),
        .sync  (sync),
        .delay (mmd_delay),
        .fb    (fb)
    );

endmodule
