* napin cache test: RC step, C from a library section
.lib "@TREE@/lib/models.lib" rc_fast
.param rval=1k
V1 in 0 PWL(0 0 1n 0 1.1n 1)
R1 in out {rval}
C1 out 0 {cval}
.tran 10p 10n
.meas tran tdr TRIG v(in) VAL=0.5 RISE=1 TARG v(out) VAL=0.5 RISE=1
.end
