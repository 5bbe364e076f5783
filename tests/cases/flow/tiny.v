// Two flops on REFCLK with an inverter between them, and one flop on DIVCLK
module tiny (
    input  refclk,
    input  divclk,
    input  d,
    output q,
    output r
);
    wire launched, inverted;

    DFFHQNx1_ASAP7_75t_R launch (.CLK(refclk), .D(d), .QN(launched));
    INVx1_ASAP7_75t_R    invert (.A(launched), .Y(inverted));
    DFFHQNx1_ASAP7_75t_R capture (.CLK(refclk), .D(inverted), .QN(q));
    DFFHQNx1_ASAP7_75t_R divided (.CLK(divclk), .D(inverted), .QN(r));
endmodule
