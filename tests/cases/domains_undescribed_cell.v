module strip (a_core,
    x_core);
 input a_core;
 output x_core;

 spare_x1 spare (.A(a_core),
    .X(x_core));
endmodule
