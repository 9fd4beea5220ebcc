// written from napin's CANDIDATE library (entries not yet released), as the released library of this class holds no OUT-to-PAD arc with both delay tables: the released library holds the cell but no arc, so there is no path to time: cell_rise and rise_transition were left out by the kit gate (kit check on OUT-to-PAD combinational:cell_rise: 31.2 % against median 25%; kit check on OUT-to-PAD combinational:rise_transition: 34.8 % against median 25%); cell_fall and fall_transition were left out by the kit gate (kit check on OUT-to-PAD combinational:cell_fall: 30.9 % against median 25%) (see the unmet list)
// napin_ring: one sky130_fd_io__top_gpiov2 driven by a core-side sky130_fd_sc_hd__buf_2, written by napin
// for OpenSTA. Pad inputs are tied to the constants of the characterised
// arc's condition and the static pins given; supply pins are unconnected.
module napin_ring (core_in, core_out, pad);
  input core_in;
  output core_out;
  inout pad;
  wire core_to_pad;
  sky130_fd_sc_hd__buf_2 u_buf (.A(core_in), .X(core_to_pad));
  sky130_fd_io__top_gpiov2 u_pad (
    .OUT(core_to_pad),
    .PAD(pad),
    .IN(core_out),
    .DM(3'b110),
    .OE_N(1'b0),
    .SLOW(1'b0),
    .ANALOG_EN(1'b0),
    .ANALOG_POL(1'b0),
    .ANALOG_SEL(1'b0),
    .ENABLE_H(1'b1),
    .ENABLE_INP_H(1'b0),
    .ENABLE_VDDA_H(1'b1),
    .ENABLE_VDDIO(1'b1),
    .ENABLE_VSWITCH_H(1'b0),
    .HLD_H_N(1'b1),
    .HLD_OVR(1'b0),
    .IB_MODE_SEL(1'b0),
    .INP_DIS(1'b0),
    .VTRIP_SEL(1'b0)
  );
endmodule
