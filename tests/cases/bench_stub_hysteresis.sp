* x rises above a = 0.7 v, falls below a = 0.4 v and holds between; a_n is a logistic curve of 50 mV slope
.subckt lsup_x1 A X VDD IOVDD VSS
bx xi VSS v = v(IOVDD) * ((v(A) > 0.7 || (v(A) > 0.4 && v(X) > 0.5 * v(IOVDD))) ? 1 : 0)
rx xi X 1k
cx X VSS 100f
ba a_n VSS v = v(VDD) / (1 + exp((v(A) - v(VDD) / 2) / 0.05))
ra a_n VSS 1meg
.ends
* lsup_en_x1 with en high: x rises above a = 0.75 v, falls below a = 0.35 v and holds between
.subckt lsup_en_x1 A EN X VDD IOVDD VSS
bx xi VSS v = v(IOVDD) * (v(EN) > 0.5 * v(IOVDD) ? 1 : 0) * ((v(A) > 0.75 || (v(A) > 0.35 && v(X) > 0.5 * v(IOVDD))) ? 1 : 0)
rx xi X 1k
cx X VSS 100f
.ends
