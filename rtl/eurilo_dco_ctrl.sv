// DCO code registers

module eurilo_dco_ctrl (
    input  logic       clk,
    input  logic       reset,
    input  logic [7:0] fine_preset,
    input  logic [4:0] coarse_preset,
    input  logic [7:0] fine_next,
    output logic [7:0] fine,
    output logic [4:0] coarse
);

    // A code bit at 1 adds capacitance and lowers the DCO frequency
    always_ff @(posedge clk) begin
        if (reset) begin
            fine   <= fine_preset;
            coarse <= coarse_preset;
        end else begin
            fine   <= fine_next;
        end
    end

endmodule
