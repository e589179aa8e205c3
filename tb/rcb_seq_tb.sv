// Row sequencer bench
`timescale 1ns/1ps

module rcb_seq_tb;

    localparam real PERIOD = 10.0;        // 100 MHz
    localparam int  ROW = 200;

    // clock, rising at 5, 15, 25 ns
    logic clk = 1'b0;
    always #(PERIOD / 2) clk = ~clk;

    // boost lengths, and the row cycle in which each mid-row reset falls
    int lengths[4] = '{0, 1, 6, 31};
    int cuts[4] = '{87, 199, 26, 100};

    // device and model
    logic       rst_n = 1'b1;
    logic [4:0] boost_len = 5'd6;
    logic       rst, tx, sel, bst, shr, shs;
    logic [5:0] level;
    int         cycle;

    rcb_seq dut (.clk, .rst_n, .boost_len, .rst, .tx, .sel, .bst, .shr, .shs);
    rcb_seq_ref model (.clk, .rst_n, .boost_len, .level, .cycle);

    // checks
    string names[6] = '{"rst", "tx", "sel", "bst", "shr", "shs"};
    bit    checking = 1'b0;
    int    checks = 0;
    int    failures = 0;
    realtime last_rise = 0.0;
    realtime last_reset = 0.0;

    function automatic string where(input int c);
        if (c < 0) return "no row running";
        return $sformatf("row cycle %0d", c);
    endfunction

    // Check every output three quarters into each cycle, as inputs change a quarter into it.
    always @(posedge clk) begin
        last_rise = $realtime;
        #(0.75 * PERIOD);
        if (checking) begin
            logic [5:0] seen;
            seen = {rst, tx, sel, bst, shr, shs};
            for (int i = 0; i < 6; i++) begin
                checks++;
                if (seen[5 - i] !== level[5 - i]) begin
                    failures++;
                    $display("FAIL time %0.1f ns: %s expected %b seen %b (%s, boost_len %0d)",
                             $realtime, names[i], level[5 - i], seen[5 - i], where(cycle), boost_len);
                end
            end
        end
    end

    always @(negedge rst_n) last_reset = $realtime;

    // Flag an output that changes other than at a rising clock edge or as reset falls.
    always @(rst, tx, sel, bst, shr, shs) begin
        if (checking && $realtime != last_rise && $realtime != last_reset) begin
            failures++;
            $display("FAIL time %0.1f ns: output changed between clock edges {rst tx sel bst shr shs} = %b",
                     $realtime, {rst, tx, sel, bst, shr, shs});
        end
    end

    // Wait for count rising edges, then a quarter cycle.
    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
        #(0.25 * PERIOD);
    endtask

    // stimulus
    initial begin
        cycles(1);
        foreach (lengths[k]) begin
            rst_n = 1'b0;
            checking = 1'b1;
            boost_len = 5'(lengths[k]);
            cycles(3);

            // three rows, then reset in mid-row
            rst_n = 1'b1;
            cycles(3 * ROW + cuts[k] + 1);
            rst_n = 1'b0;
            cycles(2);

            // a new row from cycle 0
            rst_n = 1'b1;
            cycles(2 * ROW + 5);
        end

        $display("SUMMARY rcb_seq_tb checks %0d failures %0d", checks, failures);
        $finish;
    end

endmodule
