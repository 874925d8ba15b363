// 8-bit up counter with a parallel load and an asynchronous active-low reset

module counter (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       load,
    input  wire [7:0] d,
    output reg  [7:0] q
);

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            q <= 8'd0;
        else if (load)
            q <= d;
        else
            q <= q + 8'd1;
    end

endmodule
