module strip (a_core,
    x_core);
 input a_core;
 output x_core;

 lsup_x1 up (.A(a_core),
    .X(x_core));
endmodule
