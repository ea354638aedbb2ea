* with iso low, x rises as a logistic of a about 0.62 v with a 30 mv scale, and the nor node falls
* as one about 0.58 v with a 60 mv scale; with iso high, x stays at vdd
.subckt iso_hi_x1 A ISO X VDD IOVDD VSS
bnor x_n VSS v = v(VDD) - v(VDD) / (1 + exp(-(v(A) - 0.58) / 0.06))
bx X VSS v = v(ISO) > 0.5 * v(VDD) ? v(VDD) : v(VDD) / (1 + exp(-(v(A) - 0.62) / 0.03))
.ends
