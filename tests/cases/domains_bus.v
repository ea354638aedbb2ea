module strip (a_core, x_pad);
 input [1:0] a_core;
 output [1:0] x_pad;

 lsup_x1 \up[0]  (.A(a_core[0]),
    .X(x_pad[0]));
 lsup_x1 \up[1]  (.A(a_core[1]),
    .X(x_pad[0]));
endmodule
