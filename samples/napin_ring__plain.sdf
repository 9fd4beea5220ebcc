// written from napin's CANDIDATE library (entries not yet released), as the released library of this class holds no OUT-to-PAD arc with both delay tables: the released library holds the cell but no arc, so there is no path to time: cell_rise and rise_transition were left out by the kit gate (kit check on OUT-to-PAD combinational:cell_rise: 31.2 % against median 25%; kit check on OUT-to-PAD combinational:rise_transition: 34.8 % against median 25%); cell_fall and fall_transition were left out by the kit gate (kit check on OUT-to-PAD combinational:cell_fall: 30.9 % against median 25%) (see the unmet list)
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
        (COND OE_N==1'b0 & DM[2]==1'b1 & DM[1]==1'b1 & DM[0]==1'b0 & SLOW==1'b0 (IOPATH OUT PAD (2.842246:2.842246:2.842246) (2.899561:2.899561:2.899561)))
      )
    )
  )
)
