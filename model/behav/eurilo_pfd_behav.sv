// Behavioural phase-frequency detector

`timescale 1ps / 1fs

module eurilo_pfd_behav (
    input  logic ref_in,
    input  logic fb_in,
    input  real  reset_delay,
    output logic up,
    output logic dn
);

    logic clear;

    initial begin
        up = 1'b0;
        dn = 1'b0;
        clear = 1'b0;
    end

    // Set each side on its edge
    always @(posedge ref_in or posedge clear)
        up <= clear ? 1'b0 : 1'b1;

    always @(posedge fb_in or posedge clear)
        dn <= clear ? 1'b0 : 1'b1;

    // Clear both sides after the reset path delay
    always @(posedge up or posedge dn) begin
        if (up && dn) begin
            clear <= #(reset_delay) 1'b1;
            clear <= #(reset_delay + 10.0) 1'b0;
        end
    end

endmodule
