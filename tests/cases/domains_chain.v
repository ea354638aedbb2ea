module strip (
    input  a_core,
    input  en_core,
    output x_core
);

    wire up_x, down_x;

    // up, across the pad side, and down again
    (* keep *) lsup_x1 up (.A(a_core), .X(up_x));
    (* keep *) lsdn_x1 down (.A(up_x), .X(down_x));
    (* keep *) iso_lo_x1 iso (.A(down_x), .ISO_N(en_core), .X(x_core));

    (* keep *) fill_pitch fill ();

endmodule
