[ports
"*_core" = "VDD"
