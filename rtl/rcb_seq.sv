`timescale 1ns/1ps
// RecolBoost row sequencer.
//
// One row is ROW_CYCLES clock cycles (defaults: 200 cycles of 100 MHz = 2 us). Cycle numbers count
// from the row's start edge; a signal "high from A to B" rises at the clock edge that starts cycle A
// and falls at the edge that starts cycle B. Rows repeat back to back; the first row starts at the
// first rising clock edge after rst_n rises.
//
//   SEL  SEL_ON  -> SEL_OFF            pixel on the column
//   RST  RST_ON  -> RST_OFF            floating-diffusion reset
//   SHR  SHR_ON  -> SHR_OFF            reset sample (sampling edge at SHR_OFF)
//   TX   TX_ON   -> TX_OFF             charge transfer
//   SHS  SHS_ON  -> SHS_OFF            signal sample (sampling edge at SHS_OFF)
//   BST  BST1_ON -> BST1_ON+boost_len  and  BST2_ON -> BST2_ON+boost_len; boost_len = 0: never high
//
// Every output is a flip-flop output (glitch-free, changes only on a rising clock edge) and is 0
// while rst_n is low. boost_len is a static configuration pin; it is read on every cycle.
// d_cosim (Icarus) maps ports in declaration order: inputs [clk rst_n boost_len[4] .. boost_len[0]],
// outputs [rst tx sel bst shr shs].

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

    // Window comparators on the cycle that the next edge starts: the flip-flops below then hold
    // the level of that cycle for its whole length.
    function automatic logic in_window(input logic [CW-1:0] c, input int on, input int off);
        return (int'(c) >= on) && (int'(c) < off);
    endfunction

    logic bst_next;
    assign bst_next = in_window(cycle_next, BST1_ON, BST1_ON + int'(boost_len))
                    | in_window(cycle_next, BST2_ON, BST2_ON + int'(boost_len));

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
            rst   <= in_window(cycle_next, RST_ON, RST_OFF);
            tx    <= in_window(cycle_next, TX_ON, TX_OFF);
            sel   <= in_window(cycle_next, SEL_ON, SEL_OFF);
            bst   <= bst_next;
            shr   <= in_window(cycle_next, SHR_ON, SHR_OFF);
            shs   <= in_window(cycle_next, SHS_ON, SHS_OFF);
        end
    end

endmodule
