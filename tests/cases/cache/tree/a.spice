* level 1: includes level 2 relative to this folder
.include "b.spice"
