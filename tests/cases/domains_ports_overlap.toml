[ports]
"*_core" = "VDD"
"*_pad" = "IOVDD"
"a_*" = "IOVDD"
