// Behavioural reference, DTC, PFD, TDC and MMD for d_cosim

`timescale 1ps / 1fs

module eurilo_blocks_behav (
    input  logic [12:0] in_bits,
    output logic [20:0] out_bits
);

    // The d_cosim vectors run MSB first:
    //   in_bits  = {dco_clk, p3 .. p0, code6 .. code0, sync}
    //   out_bits = {ref_clk, fb, done, sign, q15 .. q0, dtc_out}

    logic        dco_clk;
    logic [3:0]  p;
    logic [6:0]  code;
    logic        sync;
    logic        ref_clk;
    logic        dtc_out;
    logic        fb;
    logic        up;
    logic        dn;
    logic        done;
    logic        sign;
    logic [15:0] q;

    real ref_period;
    real ref_start;
    real dtc_offset;
    real dtc_lsb;
    real dtc_inl;
    real pfd_reset;
    real tdc_step;
    real tdc_done;
    real mmd_delay;
    string ref_file;
    int  ref_handle;
    real ref_edge;
    real ref_now;

    assign {dco_clk, p, code, sync} = in_bits;

    // Read the block figures (ps) and run the reference clock. The names are
    // lower case because ngspice folds the netlist.
    initial begin
        if (!$value$plusargs("ref_period=%f", ref_period))
            ref_period = 10000.0;
        if (!$value$plusargs("ref_start=%f", ref_start))
            ref_start = 10000.0;
        if (!$value$plusargs("dtc_offset=%f", dtc_offset))
            dtc_offset = 150.0;
        if (!$value$plusargs("dtc_lsb=%f", dtc_lsb))
            dtc_lsb = 5.0;
        if (!$value$plusargs("dtc_inl=%f", dtc_inl))
            dtc_inl = 1.0;
        if (!$value$plusargs("pfd_reset=%f", pfd_reset))
            pfd_reset = 150.0;
        if (!$value$plusargs("tdc_step=%f", tdc_step))
            tdc_step = 8.0;
        if (!$value$plusargs("tdc_done=%f", tdc_done))
            tdc_done = 700.0;
        if (!$value$plusargs("mmd_delay=%f", mmd_delay))
            mmd_delay = 60.0;
        $display("eurilo_blocks_behav: ref_start=%0.1f dtc_lsb=%0.2f dtc_inl=%0.2f tdc_step=%0.2f tdc_done=%0.1f",
                 ref_start, dtc_lsb, dtc_inl, tdc_step, tdc_done);

        ref_clk = 1'b0;
        if ($value$plusargs("ref_file:%s", ref_file)) begin
            // Rise at each listed time (ps) and fall half a period later
            ref_handle = $fopen(ref_file, "r");
            if (ref_handle == 0)
                $fatal(1, "eurilo_blocks_behav: cannot open %s", ref_file);
            ref_now = 0.0;
            while ($fscanf(ref_handle, "%f", ref_edge) == 1) begin
                if (ref_edge < ref_now)
                    $fatal(1, "eurilo_blocks_behav: reference edge %f ps out of order", ref_edge);
                #(ref_edge - ref_now);
                ref_clk = 1'b1;
                #(ref_period / 2.0);
                ref_clk = 1'b0;
                ref_now = ref_edge + ref_period / 2.0;
            end
            $fclose(ref_handle);
        end else begin
            #(ref_start);
            forever begin
                ref_clk = 1'b1;
                #(ref_period / 2.0);
                ref_clk = 1'b0;
                #(ref_period / 2.0);
            end
        end
    end

    eurilo_dtc_behav dtc (
        .in     (ref_clk),
        .code   (code),
        .offset (dtc_offset),
        .lsb    (dtc_lsb),
        .inl    (dtc_inl),
        .out    (dtc_out)
    );

    eurilo_mmd_behav mmd (
        .clk   (dco_clk),
        .p     (p),
        .sync  (sync),
        .delay (mmd_delay),
        .fb    (fb)
    );

    eurilo_pfd_behav pfd (
        .ref_in      (dtc_out),
        .fb_in       (fb),
        .reset_delay (pfd_reset),
        .up          (up),
        .dn          (dn)
    );

    eurilo_tdc_behav tdc (
        .up         (up),
        .dn         (dn),
        .step       (tdc_step),
        .done_delay (tdc_done),
        .q          (q),
        .sign       (sign),
        .done       (done)
    );

    assign out_bits = {ref_clk, fb, done, sign, q, dtc_out};

endmodule
