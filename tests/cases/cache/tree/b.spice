* level 2
.param rval=1k
