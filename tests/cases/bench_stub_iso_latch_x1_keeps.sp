* while iso_n is high, s follows a logistic that falls about 0.56 v of a with a 50 mv scale;
* while iso_n is low, s keeps its level. x sits 20 mv above ground holding a low and 30 mv
* below vdd holding a high. vdd draws 40 nA holding a low and 60 nA holding a high with a
* between the rails, 10 nA with a at ground and 25 nA with a at vdd
.subckt iso_latch_x1 A ISO_N X VDD IOVDD VSS
bload s VSS i = v(ISO_N) > 0.5 * v(VDD) ? (v(s) - v(VDD) / (1 + exp((v(A) - 0.56) / 0.05))) * 10m : 0
cs s VSS 1p
rs s VSS 1T
bx X VSS v = v(s) > 0.5 * v(VDD) ? 0.02 : v(VDD) - 0.03
bcore VDD VSS i = v(A) < 0.1 * v(VDD) ? 10n : (v(A) > 0.9 * v(VDD) ? 25n : (v(s) > 0.5 * v(VDD) ? 40n : 60n))
.ends
