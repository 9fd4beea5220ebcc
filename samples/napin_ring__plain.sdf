// written from napin's CANDIDATE library (entries not yet released): the released library of this class holds no OUT-to-PAD arc with both delay tables (or no cell at all; see the unmet list)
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
        (COND OE_N==1'b0 & DM[2]==1'b1 & DM[1]==1'b1 & DM[0]==1'b0 & SLOW==1'b0 (IOPATH OUT PAD (2.844811:2.844811:2.844811) (2.900982:2.900982:2.900982)))
      )
    )
  )
)
