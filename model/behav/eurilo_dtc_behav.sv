// Behavioural DTC

`timescale 1ps / 1fs

module eurilo_dtc_behav (
    input  logic       in,
    input  logic [6:0] code,
    input  real        offset,
    input  real        lsb,
    input  real        inl,
    output logic       out
);

    real   table_ps [128];
    bit    use_table;
    string table_file;
    int    table_handle;

    // Delay for a code: a table of measured delays above code 0 when one is
    // given, else a linear step plus a parabolic INL bow peaking at mid-code
    function automatic real delay_of(input logic [6:0] value);
        real fraction;
        if (use_table)
            return offset + table_ps[value];
        fraction = real'(value) / 127.0;
        return offset + lsb * real'(value) + 4.0 * inl * fraction * (1.0 - fraction);
    endfunction

    // Read the table
    initial begin
        out = 1'b0;
        use_table = 1'b0;
        if ($value$plusargs("dtc_table:%s", table_file)) begin
            table_handle = $fopen(table_file, "r");
            if (table_handle == 0)
                $fatal(1, "eurilo_dtc_behav: cannot open %s", table_file);
            for (int index = 0; index < 128; index++)
                if ($fscanf(table_handle, "%f", table_ps[index]) != 1)
                    $fatal(1, "eurilo_dtc_behav: %s ends at code %0d", table_file, index);
            $fclose(table_handle);
            use_table = 1'b1;
        end
    end

    // Keep the delay expression inside the assignment. Verilator evaluates
    // an intra-assignment delay before the blocking statements of its
    // process, so a delay computed into a variable on the line above lags by
    // one edge.
    always @(posedge in)
        out <= #(delay_of(code)) 1'b1;

    always @(negedge in)
        out <= #(offset) 1'b0;

endmodule
