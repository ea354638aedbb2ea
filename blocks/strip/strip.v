module strip (
    input  a_core,
    input  data_core,
    input  iso_n_core,
    input  iso_core,
    input  enable_pad,
    output x_pad,
    output back_core,
    output gated_pad,
    output held_core,
    output raised_core,
    output kept_core,
    output driven_pad,
    output received_core
);

    // keep every instance, the fill too, which has no signal pin
    (* keep *) lsup_x1 up (.A(a_core), .X(x_pad));

    (* keep *) lsup_x4 drive (.A(a_core), .X(driven_pad));

    (* keep *) lsdn_x4 receive (.A(driven_pad), .X(received_core));

    (* keep *) lsup_en_x1 gate (.A(held_core), .EN(enable_pad), .X(gated_pad));

    (* keep *) lsdn_x1 down (.A(x_pad), .X(back_core));

    (* keep *) iso_lo_x1 clamp (.A(data_core), .ISO_N(iso_n_core), .X(held_core));

    (* keep *) iso_hi_x1 raise (.A(data_core), .ISO(iso_core), .X(raised_core));

    (* keep *) iso_latch_x1 store (.A(data_core), .ISO_N(iso_n_core), .X(kept_core));

    (* keep *) fill_pitch fill ();

endmodule
