// Wrapper of selpa_dig with one input and one output vector, for ngspice d_cosim.
`timescale 1ns / 1ps

module selpa_dig_cosim (
    input  logic [12:0] in,   // clk pd h1 l1 h2 l2 h3 l3 h4 l4 t2 t1 t0, clk on in[12]
    output logic [6:0]  out   // d5 d4 d3 d2 d1 d0 valid, d5 on out[6]
);

    selpa_dig dig (
        .clk   (in[12]),
        .pd    (in[11]),
        .s1    (in[10:9]),
        .s2    (in[8:7]),
        .s3    (in[6:5]),
        .s4    (in[4:3]),
        .flash (in[2:0]),
        .d     (out[6:1]),
        .valid (out[0])
    );

endmodule
