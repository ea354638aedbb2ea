module strip (a_core,
    x_pad);
 input a_core;
 output x_pad;

 lsup_x1 up (.A(a_core)
    .X(x_pad));
endmodule
