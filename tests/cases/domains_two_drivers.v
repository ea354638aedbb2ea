module strip (a_core,
    b_pad,
    x_pad);
 input a_core;
 input b_pad;
 output x_pad;

 lsup_x1 up (.A(a_core),
    .X(x_pad));
 lsdn_x1 down (.A(b_pad),
    .X(x_pad));
endmodule
