// written from napin's CANDIDATE library (entries not yet released), as the released library of this class holds no OUT-to-PAD arc with both delay tables: the released library's OUT-to-PAD arc holds the rise edge only: the fall edge is not timed: cell_fall and fall_transition were left out by the kit gate (kit check on OUT-to-PAD combinational:fall_transition: 14.4 % against median 10%) (see the unmet list)
(DELAYFILE
  (SDFVERSION "3.0")
  (DESIGN "napin_ring")
  (VENDOR "napin")
  (PROGRAM "napin")
  (VERSION "0.1.0")
  (DIVIDER /)
  (TIMESCALE 1ns)
  (CELL
    (CELLTYPE "sky130_fd_io__top_gpiov2")
    (INSTANCE u_pad)
    (DELAY
      (ABSOLUTE
        (COND OE_N==1'b0 & DM[2]==1'b1 & DM[1]==1'b1 & DM[0]==1'b0 & SLOW==1'b0 (IOPATH OUT PAD (4.353051:4.353051:4.353051) (4.526081:4.526081:4.526081)))
      )
    )
  )
)
