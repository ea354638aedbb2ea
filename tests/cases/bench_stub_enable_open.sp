* 1 pA from IOVDD lifts an open A to 1 V through the bench's 1 Tohm; then X reads 0.2 V and IOVDD
* gives 70 nA at 3.6 V, and with A held low 0 V and 40 nA
.subckt lsup_en_x1 A EN X VDD IOVDD VSS
iup IOVDD A 1p
bx xi VSS v = 0.2 * (v(A) > 0.5 ? 1 : 0)
rx xi X 1k
rpad IOVDD VSS 90meg
bpad IOVDD VSS i = 30n * (v(A) > 0.5 ? 1 : 0)
.ends
