* two sections; each includes a file relative to this folder
.lib rc_slow
.include "slow.spice"
.endl rc_slow

.lib rc_fast
.include "fast.spice"
.endl rc_fast
