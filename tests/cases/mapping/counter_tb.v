// Testbench of designs/counter.v: reset, load, count, wrap and a reset between clock edges
`timescale 1ns / 1ps

module counter_tb;

    reg clk = 1'b0;
    reg rst_n = 1'b0;
    reg load = 1'b0;
    reg [7:0] d = 8'd0;
    wire [7:0] q;
    integer errors = 0;

    counter dut (.clk(clk), .rst_n(rst_n), .load(load), .d(d), .q(q));

    always #5 clk = ~clk;

    task expect_q(input [7:0] value);
        if (q !== value) begin
            $display("counter_tb: q is %h at %0t ns, expected %h", q, $time, value);
            errors = errors + 1;
        end
    endtask

    initial begin
        // Reset holds q at zero through a clock edge
        #12 expect_q(8'h00);
        rst_n = 1'b1;

        // Count up
        @(posedge clk) #1 expect_q(8'h01);
        @(posedge clk) #1 expect_q(8'h02);

        // Load takes d and has priority over counting
        load = 1'b1;
        d = 8'hfe;
        @(posedge clk) #1 expect_q(8'hfe);
        load = 1'b0;

        // Wrap from ff to 00
        @(posedge clk) #1 expect_q(8'hff);
        @(posedge clk) #1 expect_q(8'h00);
        @(posedge clk) #1 expect_q(8'h01);

        // Reset clears q between clock edges
        #2 rst_n = 1'b0;
        #1 expect_q(8'h00);
        #3 rst_n = 1'b1;
        @(posedge clk) #1 expect_q(8'h01);

        if (errors == 0)
            $display("counter_tb: PASS");
        else
            $display("counter_tb: FAIL with %0d errors", errors);
        $finish;
    end

endmodule
