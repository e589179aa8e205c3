// Row sequencer reference model
`timescale 1ns/1ps

// Written from the row timing table alone. A row is 200 cycles, the first row starts at the first
// rising clock edge after rst_n rises, and every level is 0 while rst_n is low.
module rcb_seq_ref (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [4:0] boost_len,
    output logic [5:0] level,     // rst tx sel bst shr shs
    output int         cycle      // row cycle, -1 in reset and before the first row
);

    // rising edges since release
    int edges = 0;

    always @(posedge clk)
        if (rst_n === 1'b1) edges <= edges + 1;

    always @(rst_n)
        if (rst_n !== 1'b1) edges <= 0;

    function automatic logic high(input int c, input int from, input int to);
        return c >= from && c < to;
    endfunction

    // timing table
    always_comb begin
        int len;
        len = int'(boost_len);
        cycle = (rst_n === 1'b1 && edges > 0) ? (edges - 1) % 200 : -1;
        if (cycle < 0) begin
            level = '0;
        end else begin
            level[5] = high(cycle, 2, 22);
            level[4] = high(cycle, 84, 90);
            level[3] = high(cycle, 1, 199);
            level[2] = high(cycle, 23, 23 + len) || high(cycle, 84, 84 + len);
            level[1] = high(cycle, 23, 80);
            level[0] = high(cycle, 84, 190);
        end
    end

endmodule
