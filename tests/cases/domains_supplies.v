module strip (a_core,
    x_pad,
    VDD,
    IOVDD,
    VSS);
 input a_core;
 output x_pad;
 inout VDD;
 inout IOVDD;
 inout VSS;

 fill_pitch fill (.VDD(VDD),
    .IOVDD(IOVDD),
    .VSS(VSS));
 lsup_x1 up (.A(a_core),
    .X(x_pad),
    .VDD(VDD),
    .IOVDD(IOVDD),
    .VSS(VSS));
endmodule
