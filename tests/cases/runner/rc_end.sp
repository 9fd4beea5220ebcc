* napin runner test: an RC step that ngspice runs to its end
V1 in 0 PWL(0 0 1n 0 1.1n 1)
R1 in out 1k
C1 out 0 1p
.tran 10p 10n
.meas tran tdr TRIG v(in) VAL=0.5 RISE=1 TARG v(out) VAL=0.5 RISE=1
.end
