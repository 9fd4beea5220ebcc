* slow corner
.param cval=2p
