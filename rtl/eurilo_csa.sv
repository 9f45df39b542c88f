// Carry-save adder tree

module eurilo_csa #(
    parameter int ROWS  = 3,
    parameter int WIDTH = 8
) (
    input  logic [ROWS-1:0][WIDTH-1:0] rows,
    output logic [WIDTH-1:0]           sum,
    output logic [WIDTH-1:0]           carry
);

    // Reduce the rows three to two, level by level, until two are left,
    // whose sum (modulo 2^WIDTH) equals the sum of the rows. Every level is
    // one full adder deep, so n rows take about log1.5(n/2) full adders,
    // with no carry chain: the one carry-propagate adder follows the tree.
    function automatic int reduced(input int count);
        return count <= 2 ? count : 2 * (count / 3) + count % 3;
    endfunction

    function automatic int rows_at(input int level);
        int count;
        count = ROWS;
        for (int step = 0; step < level; step++)
            count = reduced(count);
        return count;
    endfunction

    function automatic int depth();
        int count;
        int levels;
        count  = ROWS;
        levels = 0;
        while (count > 2) begin
            count = reduced(count);
            levels++;
        end
        return levels;
    endfunction

    localparam int LEVELS = depth();

    /* verilator lint_off UNDRIVEN */
    /* verilator lint_off UNUSEDSIGNAL */
    logic [LEVELS:0][ROWS-1:0][WIDTH-1:0] stage;
    /* verilator lint_on UNUSEDSIGNAL */
    /* verilator lint_on UNDRIVEN */

    assign stage[0] = rows;

    genvar level, group, row;
    generate
        for (level = 0; level < LEVELS; level++) begin : reduce
            localparam int COUNT  = rows_at(level);
            localparam int GROUPS = COUNT / 3;
            for (group = 0; group < GROUPS; group++) begin : adder
                logic [WIDTH-1:0] a;
                logic [WIDTH-1:0] b;
                logic [WIDTH-1:0] c;
                assign a = stage[level][3 * group];
                assign b = stage[level][3 * group + 1];
                assign c = stage[level][3 * group + 2];
                assign stage[level + 1][2 * group]     = a ^ b ^ c;
                assign stage[level + 1][2 * group + 1] = WIDTH'(((a & b) | (a & c) | (b & c)) << 1);
            end
            for (row = 3 * GROUPS; row < COUNT; row++) begin : pass
                assign stage[level + 1][2 * GROUPS + row - 3 * GROUPS] = stage[level][row];
            end
        end
    endgenerate

    assign sum   = stage[LEVELS][0];
    assign carry = ROWS > 1 ? stage[LEVELS][ROWS > 1 ? 1 : 0] : '0;

endmodule
