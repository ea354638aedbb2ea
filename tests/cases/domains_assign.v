module strip (a_core,
    x_pad,
    y_core);
 input a_core;
 output x_pad;
 output y_core;

 lsup_x1 up (.A(a_core),
    .X(x_pad));
 assign y_core = x_pad;
endmodule
