module strip (x_pad);
 output x_pad;

 lsup_x1 up (.A(1'b0),
    .X(x_pad));
endmodule
