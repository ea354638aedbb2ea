VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO kite_pad_unsized
    CLASS PAD INPUT ;
    ORIGIN 0.000 0.000 ;
    SYMMETRY X Y R90 ;
END kite_pad_unsized

MACRO kite_pad
    CLASS PAD INPUT ;
    ORIGIN 0.000 0.000 ;
    SIZE 60.000 BY 120.000 ;
    SYMMETRY X Y R90 ;
END kite_pad

MACRO kite_pad_flat
    CLASS PAD INPUT ;
    SIZE 0.000 BY 120.000 ;
END kite_pad_flat

MACRO kite_pad_garbled
    CLASS PAD INPUT ;
    SIZE 6.0.0 BY 120.000 ;
END kite_pad_garbled

END LIBRARY
