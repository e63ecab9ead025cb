// synthetic bit180_macro ports

module bit180_macro (
    inout  RFIN_P,
    inout  RFIN_N,
    inout  RFOUT_P,
    inout  RFOUT_N,
    inout  IND1,
    inout  IND2,
    inout  IND3,
    inout  IND4,
    input  STATE,
    input  EN,
    input  VREF
`ifdef USE_POWER_PINS
  , inout  VDD
  , inout  VSS
`endif
);
endmodule
