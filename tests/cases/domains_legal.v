module strip (a_core,
    x_pad);
 input a_core;
 output x_pad;


 fill_pitch fill ();
 lsup_x1 up (.A(a_core),
    .X(x_pad));
endmodule
