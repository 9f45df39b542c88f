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

    // Delay for a code: a linear step plus a parabolic INL bow that peaks
    // at mid-code
    function automatic real delay_of(input logic [6:0] value);
        real fraction;
        fraction = real'(value) / 127.0;
        return offset + lsb * real'(value) + 4.0 * inl * fraction * (1.0 - fraction);
    endfunction

    initial out = 1'b0;

    // Keep the delay expression inside the assignment. Verilator evaluates
    // an intra-assignment delay before the blocking statements of its
    // process, so a delay computed into a variable on the line above lags by
    // one edge.
    always @(posedge in)
        out <= #(delay_of(code)) 1'b1;

    always @(negedge in)
        out <= #(offset) 1'b0;

endmodule
