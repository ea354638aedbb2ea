module strip (a_core);
 input a_core;
endmodule
