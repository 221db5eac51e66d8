// eight flops that load d only while en is high
module clock_gated_bank (
    input clk,
    input en,
    input [7:0] d,
    output reg [7:0] q
);

    always @(posedge clk)
        if (en)
            q <= d;

endmodule
