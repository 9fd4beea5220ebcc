// written from napin's CANDIDATE library (entries not yet released), as the released library of this class holds no OUT-to-PAD arc with both delay tables: the released library holds the cell but no arc, so there is no path to time: cell_rise and rise_transition were left out by the kit gate (kit check on OUT-to-PAD combinational:cell_rise: 31.2 % against median 25%; kit check on OUT-to-PAD combinational:rise_transition: 34.8 % against median 25%); cell_fall and fall_transition were left out by the kit gate (kit check on OUT-to-PAD combinational:cell_fall: 30.9 % against median 25%) (see the unmet list)
// sky130_fd_io__top_gpiov2 : behavioural model with specify path delays, written by napin.
// The logic is the cell's Liberty pin functions (function, three_state), as
// the library napin writes carries them; napin adds which states drive with
// a measured delay.
//   IN = (PAD&!INP_DIS)  (Liberty function of IN, with no delay)
//   IN_H = (PAD&!INP_DIS)  (Liberty function of IN_H, with no delay)
//   TIE_LO_ESD = 0  (Liberty function of TIE_LO_ESD, with no delay)
//   TIE_HI_ESD = 1  (Liberty function of TIE_HI_ESD, with no delay)
//   PAD: Liberty function "(OUT)", three_state "OE_N".
//     While OE_N is 1, PAD is released ('bz).
//     With the driver enabled, PAD drives "(OUT)" only in the state of the measured
//     OUT -> PAD arc, with the delays of the specify path below:
//       (  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )  (OE_N=0, DM=3'b110, SLOW=0)
//     In every other enabled state (another value of DM or SLOW) no arc
//     was measured and PAD is driven 'bx, not OUT.
//     Changes of PAD caused by pins other than OUT take no delay: no arc for them is written.
//   Inputs that no function, three_state or arc condition names are not read: ENABLE_VSWITCH_H, ANALOG_EN, ENABLE_VDDIO, ANALOG_SEL, ENABLE_INP_H, VTRIP_SEL, ANALOG_POL, IB_MODE_SEL, HLD_H_N, ENABLE_H, ENABLE_VDDA_H, HLD_OVR.
//   Pins with no Liberty function are not driven: PAD_A_NOESD_H, PAD_A_ESD_1_H, PAD_A_ESD_0_H, AMUXBUS_A, AMUXBUS_B.
//   Supply pins are ports with no behaviour.
`timescale 1ns/1fs
module sky130_fd_io__top_gpiov2 (
    PAD_A_NOESD_H,
    PAD_A_ESD_1_H,
    PAD_A_ESD_0_H,
    ENABLE_VSWITCH_H,
    ANALOG_EN,
    ENABLE_VDDIO,
    ANALOG_SEL,
    OUT,
    ENABLE_INP_H,
    VTRIP_SEL,
    ANALOG_POL,
    IB_MODE_SEL,
    HLD_H_N,
    OE_N,
    INP_DIS,
    ENABLE_H,
    ENABLE_VDDA_H,
    HLD_OVR,
    SLOW,
    IN,
    IN_H,
    PAD,
    TIE_LO_ESD,
    AMUXBUS_A,
    TIE_HI_ESD,
    AMUXBUS_B,
    DM,
    VDDA,
    VDDIO_Q,
    VSWITCH,
    VDDIO,
    VCCD,
    VCCHIB,
    VSSD,
    VSSIO_Q,
    VSSA,
    VSSIO
);
  inout PAD_A_NOESD_H;
  inout PAD_A_ESD_1_H;
  inout PAD_A_ESD_0_H;
  input ENABLE_VSWITCH_H;
  input ANALOG_EN;
  input ENABLE_VDDIO;
  input ANALOG_SEL;
  input OUT;
  input ENABLE_INP_H;
  input VTRIP_SEL;
  input ANALOG_POL;
  input IB_MODE_SEL;
  input HLD_H_N;
  input OE_N;
  input INP_DIS;
  input ENABLE_H;
  input ENABLE_VDDA_H;
  input HLD_OVR;
  input SLOW;
  output IN;
  output IN_H;
  inout PAD;
  output TIE_LO_ESD;
  inout AMUXBUS_A;
  output TIE_HI_ESD;
  inout AMUXBUS_B;
  input [2:0] DM;
  inout VDDA;
  inout VDDIO_Q;
  inout VSWITCH;
  inout VDDIO;
  inout VCCD;
  inout VCCHIB;
  inout VSSD;
  inout VSSIO_Q;
  inout VSSA;
  inout VSSIO;

  // three_state of PAD: PAD released while 1
  wire napin_pad_off = OE_N;
  // the measured arc's condition, as in the specify path
  wire napin_pad_timed = (OE_N == 1'b0) && (DM[2] == 1'b1) && (DM[1] == 1'b1) && (DM[0] == 1'b0) && (SLOW == 1'b0);
  assign PAD = napin_pad_off ? 1'bz : napin_pad_timed ? OUT : 1'bx;
  assign IN = (PAD & ~INP_DIS);
  assign IN_H = (PAD & ~INP_DIS);
  assign TIE_LO_ESD = 1'b0;
  assign TIE_HI_ESD = 1'b1;

  specify
    // OUT -> PAD when "(  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )": cell_rise at input transition 0.300000 ns, cell_fall at 0.300000 ns,
    // at total output net capacitance 5.289820 pF (rise) and 5.289820 pF (fall)
    if ((OE_N == 1'b0) && (DM[2] == 1'b1) && (DM[1] == 1'b1) && (DM[0] == 1'b0) && (SLOW == 1'b0)) (OUT => PAD) = (2.911197, 3.020698);
  endspecify
endmodule
