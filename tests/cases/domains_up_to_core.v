module strip (a_core,
    x_core);
 input a_core;
 output x_core;

 wire up_x;

 lsup_x1 up (.A(a_core),
    .X(up_x));
 iso_lo_x1 iso (.A(up_x),
    .ISO_N(a_core),
    .X(x_core));
endmodule
