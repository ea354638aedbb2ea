module strip (
    input  a_core,
    output x_pad
);

    // keep every instance, the fill too, which has no signal pin
    (* keep *) lsup_x1 up (.A(a_core), .X(x_pad));

    (* keep *) fill_pitch fill ();

endmodule
