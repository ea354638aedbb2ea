* with A held low X reads 0.15 V and IOVDD gives 55 nA at 3.6 V; an open A lifted to 1 V gives 0 V and 25 nA
.subckt lsup_en_x1 A EN X VDD IOVDD VSS
iup IOVDD A 1p
bx xi VSS v = 0.15 * (v(A) < 0.5 ? 1 : 0)
rx xi X 1k
rpad IOVDD VSS 144meg
bpad IOVDD VSS i = 30n * (v(A) < 0.5 ? 1 : 0)
.ends
