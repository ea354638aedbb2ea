module strip (a_core,
    x_out);
 input a_core;
 output x_out;

 lsup_x1 up (.A(a_core),
    .X(x_out));
endmodule
