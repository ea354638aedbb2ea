module strip (a_core,
    x_core,
    y_core);
 input a_core;
 output x_core;
 output y_core;

 wire up_x;

 iso_lo_x1 iso (.A(up_x),
    .ISO_N(a_core),
    .X(y_core));
 lsdn_x1 down (.A(up_x),
    .X(x_core));
 lsup_x1 up (.A(a_core),
    .X(up_x));
endmodule
