// Word transfer between clock domains

module eurilo_handshake #(
    parameter int               WIDTH       = 16,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
    input  logic             source_clk,
    input  logic             source_rst_n,
    input  logic             load,
    input  logic [WIDTH-1:0] source_word,
    output logic             busy,
    input  logic             dest_clk,
    input  logic             dest_rst_n,
    output logic [WIDTH-1:0] dest_word,
    output logic             dest_strobe
);

    logic [WIDTH-1:0] held;
    logic             request;
    logic             request_seen;
    logic             acknowledge;
    logic             acknowledge_seen;

    // Hold the word and toggle the request. The held word never changes
    // while a request is open, so the destination can take it whole.
    always_ff @(posedge source_clk or negedge source_rst_n) begin
        if (!source_rst_n) begin
            held    <= RESET_VALUE;
            request <= 1'b0;
        end else if (load && !busy) begin
            held    <= source_word;
            request <= ~request;
        end
    end

    eurilo_sync_bit request_sync (
        .clk   (dest_clk),
        .rst_n (dest_rst_n),
        .d     (request),
        .q     (request_seen)
    );

    // Take the word and answer
    always_ff @(posedge dest_clk or negedge dest_rst_n) begin
        if (!dest_rst_n) begin
            dest_word   <= RESET_VALUE;
            acknowledge <= 1'b0;
            dest_strobe <= 1'b0;
        end else begin
            dest_strobe <= request_seen != acknowledge;
            if (request_seen != acknowledge) begin
                dest_word   <= held;
                acknowledge <= request_seen;
            end
        end
    end

    eurilo_sync_bit acknowledge_sync (
        .clk   (source_clk),
        .rst_n (source_rst_n),
        .d     (acknowledge),
        .q     (acknowledge_seen)
    );

    assign busy = request != acknowledge_seen;

endmodule
