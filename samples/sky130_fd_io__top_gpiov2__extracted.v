// written from napin's CANDIDATE library (entries not yet released): the released library of this class holds no OUT-to-PAD arc with both delay tables
// sky130_fd_io__top_gpiov2 : behavioural model with specify path delays, written by napin.
// Behaviour is simplified and is napin's, not the kit's model:
//   PAD follows OUT only while OE_N=0, DM[2]=1, DM[1]=1, DM[0]=0 (first version: the output enabled in
//   the push-pull mode DM=3'b110 only); in every other state PAD is released ('bz).
//   Receiver outputs follow PAD with no delay; supply pins are ports with no behaviour.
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

  wire napin_drive = (OE_N == 1'b0) && (DM[2] == 1'b1) && (DM[1] == 1'b1) && (DM[0] == 1'b0);
  assign PAD = napin_drive ? OUT : 1'bz;
  assign IN = PAD;
  assign IN_H = PAD;
  assign TIE_HI_ESD = 1'b1;
  assign TIE_LO_ESD = 1'b0;

  specify
    // OUT -> PAD when "(  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )": cell_rise at input transition 0.300000 ns, cell_fall at 0.300000 ns,
    // at total output net capacitance 6.909417 pF (rise) and 6.909417 pF (fall)
    if ((OE_N == 1'b0) && (DM[2] == 1'b1) && (DM[1] == 1'b1) && (DM[0] == 1'b0) && (SLOW == 1'b0)) (OUT => PAD) = (4.370351, 4.615304);
  endspecify
endmodule
