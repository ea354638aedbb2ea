module strip (
    input  a_core,
    input  data_core,
    input  iso_n_core,
    output x_pad,
    output back_core,
    output held_core
);

    // keep every instance, the fill too, which has no signal pin
    (* keep *) lsup_x1 up (.A(a_core), .X(x_pad));

    (* keep *) lsdn_x1 down (.A(x_pad), .X(back_core));

    (* keep *) iso_lo_x1 clamp (.A(data_core), .ISO_N(iso_n_core), .X(held_core));

    (* keep *) fill_pitch fill ();

endmodule
