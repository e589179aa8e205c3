// Row sequencer reset test
`timescale 1ns/1ps

module rcb_seq_reset_tb;

    localparam real PERIOD = 10.0;        // 100 MHz
    localparam int  ROW = 200;

    // clock, rising at 5, 15, 25 ns
    logic clk = 1'b0;
    always #(PERIOD / 2) clk = ~clk;

    // devices and models
    logic       rst_n[2];
    logic [4:0] boost_len = 5'd6;
    logic [5:0] seen[2];
    logic [5:0] level[2];
    int         cycle[2];

    initial rst_n[1] = 1'b1;

    for (genvar d = 0; d < 2; d++) begin : bench
        rcb_seq dut (.clk, .rst_n(rst_n[d]), .boost_len, .rst(seen[d][5]), .tx(seen[d][4]),
                     .sel(seen[d][3]), .bst(seen[d][2]), .shr(seen[d][1]), .shs(seen[d][0]));
        rcb_seq_ref model (.clk, .rst_n(rst_n[d]), .boost_len, .level(level[d]), .cycle(cycle[d]));
    end

    // checks
    // Outputs are unknown until reset, so each sequencer's checks start as its rst_n falls.
    string names[6] = '{"rst", "tx", "sel", "bst", "shr", "shs"};
    bit    checking[2] = '{1'b0, 1'b0};
    int    checks = 0;
    int    failures = 0;
    int    unknown = 0;

    always @(negedge rst_n[0]) checking[0] = 1'b1;
    always @(negedge rst_n[1]) checking[1] = 1'b1;

    function automatic string where(input int c);
        if (c < 0) return "no row running";
        return $sformatf("row cycle %0d", c);
    endfunction

    // Check every output three quarters into each cycle, counting an unknown output apart.
    always @(posedge clk) begin
        #(0.75 * PERIOD);
        for (int d = 0; d < 2; d++) begin
            if (checking[d]) begin
                for (int i = 0; i < 6; i++) begin
                    checks++;
                    if (^seen[d][5 - i] === 1'bx) begin
                        unknown++;
                        $display("UNKNOWN time %0.1f ns: sequencer %0d %s seen %b", $realtime, d,
                                 names[i], seen[d][5 - i]);
                    end else if (seen[d][5 - i] !== level[d][5 - i]) begin
                        failures++;
                        $display("FAIL time %0.1f ns: sequencer %0d %s expected %b seen %b (%s)",
                                 $realtime, d, names[i], level[d][5 - i], seen[d][5 - i],
                                 where(cycle[d]));
                    end
                end
            end
        end
    end

    // stimulus, a quarter into a cycle or at its falling edge
    // Sequencer 0 has rst_n x from time 0, then low for four cycles. Sequencer 1 has it 1 from time 0,
    // then low between two clock edges.
    initial begin
        repeat (2) @(posedge clk);
        #(0.25 * PERIOD);
        rst_n[0] = 1'b0;
        repeat (2) @(posedge clk);
        #(0.25 * PERIOD);
        rst_n[1] = 1'b0;
        #(0.25 * PERIOD);
        rst_n[1] = 1'b1;
        repeat (2) @(posedge clk);
        #(0.25 * PERIOD);
        rst_n[0] = 1'b1;

        // two rows and a little more after the later release
        repeat (2 * ROW + 5) @(posedge clk);
        #(0.25 * PERIOD);

        $display("SUMMARY rcb_seq_reset_tb checks %0d failures %0d unknown %0d", checks, failures,
                 unknown);
        $finish;
    end

endmodule
