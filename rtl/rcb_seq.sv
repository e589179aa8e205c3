`timescale 1ns/1ps
// RecolBoost row sequencer

module rcb_seq #(
    parameter int ROW_CYCLES = 200,
    parameter int SEL_ON     = 1,
    parameter int SEL_OFF    = 199,
    parameter int RST_ON     = 2,
    parameter int RST_OFF    = 22,
    parameter int SHR_ON     = 23,
    parameter int SHR_OFF    = 80,
    parameter int TX_ON      = 84,
    parameter int TX_OFF     = 90,
    parameter int SHS_ON     = 84,
    parameter int SHS_OFF    = 190,
    parameter int BST1_ON    = 23,
    parameter int BST2_ON    = 84
) (
    // d_cosim maps the ports in this order
    input  logic       clk,
    input  logic       rst_n,
    input  logic [4:0] boost_len,
    output logic       rst,
    output logic       tx,
    output logic       sel,
    output logic       bst,
    output logic       shr,
    output logic       shs
);

    localparam int CW = $clog2(ROW_CYCLES);

    // Cycle counter. It rests at the row's last cycle in reset, so the first edge after release
    // wraps it to 0: that edge starts the first row.
    logic [CW-1:0] cycle;
    logic [CW-1:0] cycle_next;

    assign cycle_next = (cycle == CW'(ROW_CYCLES - 1)) ? '0 : cycle + 1'b1;

    // Window comparators on the cycle that the next edge starts, in the counter's width so that an
    // unknown count or boost_len shows as an unknown output
    function automatic logic in_window(input logic [CW-1:0] c, input logic [CW-1:0] on,
                                       input logic [CW-1:0] off);
        return (c >= on) && (c < off);
    endfunction

    logic bst_next;
    assign bst_next = in_window(cycle_next, CW'(BST1_ON), CW'(BST1_ON) + CW'(boost_len))
                    | in_window(cycle_next, CW'(BST2_ON), CW'(BST2_ON) + CW'(boost_len));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle <= CW'(ROW_CYCLES - 1);
            rst   <= 1'b0;
            tx    <= 1'b0;
            sel   <= 1'b0;
            bst   <= 1'b0;
            shr   <= 1'b0;
            shs   <= 1'b0;
        end else begin
            cycle <= cycle_next;
            rst   <= in_window(cycle_next, CW'(RST_ON), CW'(RST_OFF));
            tx    <= in_window(cycle_next, CW'(TX_ON), CW'(TX_OFF));
            sel   <= in_window(cycle_next, CW'(SEL_ON), CW'(SEL_OFF));
            bst   <= bst_next;
            shr   <= in_window(cycle_next, CW'(SHR_ON), CW'(SHR_OFF));
            shs   <= in_window(cycle_next, CW'(SHS_ON), CW'(SHS_OFF));
        end
    end

endmodule
