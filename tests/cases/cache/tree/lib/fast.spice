* fast corner
.param cval=1p
