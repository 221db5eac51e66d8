// launch flop, clock gate held open and capture flop: one reg-to-reg path through the gate
module timed_path (clk, d, q);
    input clk;
    input d;
    output q;
    wire launched;
    wire gated;

    DFFHQNx1_ASAP7_75t_R launch (.CLK(clk), .D(d), .QN(launched));
    ICGx1_ASAP7_75t_R gate (.CLK(clk), .ENA(1'b1), .SE(1'b0), .GCLK(gated));
    DFFHQNx1_ASAP7_75t_R capture (.CLK(gated), .D(launched), .QN(q));
endmodule
