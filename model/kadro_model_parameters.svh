`ifndef KADRO_MODEL_PARAMETERS_SVH
`define KADRO_MODEL_PARAMETERS_SVH

// every parameter is NaN, so unset, until the block runs give it
`define KADRO_MODEL_PARAMETERS \
    parameter real R_OPEN     = 0.0 / 0.0, \
    parameter real R_BIT0     = 0.0 / 0.0, \
    parameter real R_BIT1     = 0.0 / 0.0, \
    parameter real R_BIT2     = 0.0 / 0.0, \
    parameter real R_BIT3     = 0.0 / 0.0, \
    parameter real R_BIT4     = 0.0 / 0.0, \
    parameter real R_BIT5     = 0.0 / 0.0, \
    parameter real R_BIT6     = 0.0 / 0.0, \
    parameter real R_BIT7     = 0.0 / 0.0, \
    parameter real VGS1_OPEN  = 0.0 / 0.0, \
    parameter real VGS1_SWING = 0.0 / 0.0, \
    parameter real VTRIP_OPEN = 0.0 / 0.0, \
    parameter real MIRROR     = 0.0 / 0.0, \
    parameter real CRAMP      = 0.0 / 0.0, \
    parameter real SLOPE_LOW  = 0.0 / 0.0, \
    parameter real SLOPE_MID  = 0.0 / 0.0, \
    parameter real SLOPE_HIGH = 0.0 / 0.0, \
    parameter real STEP_LOW   = 0.0 / 0.0, \
    parameter real STEP_MID   = 0.0 / 0.0, \
    parameter real STEP_HIGH  = 0.0 / 0.0, \
    parameter real DELAY_LOW  = 0.0 / 0.0, \
    parameter real DELAY_MID  = 0.0 / 0.0, \
    parameter real DELAY_HIGH = 0.0 / 0.0, \
    parameter real REF_START  = 0.0 / 0.0

`define KADRO_MODEL_OVERRIDES \
    .R_OPEN(R_OPEN), .R_BIT0(R_BIT0), .R_BIT1(R_BIT1), .R_BIT2(R_BIT2), .R_BIT3(R_BIT3), \
    .R_BIT4(R_BIT4), .R_BIT5(R_BIT5), .R_BIT6(R_BIT6), .R_BIT7(R_BIT7), \
    .VGS1_OPEN(VGS1_OPEN), .VGS1_SWING(VGS1_SWING), .VTRIP_OPEN(VTRIP_OPEN), \
    .MIRROR(MIRROR), .CRAMP(CRAMP), \
    .SLOPE_LOW(SLOPE_LOW), .SLOPE_MID(SLOPE_MID), .SLOPE_HIGH(SLOPE_HIGH), \
    .STEP_LOW(STEP_LOW), .STEP_MID(STEP_MID), .STEP_HIGH(STEP_HIGH), \
    .DELAY_LOW(DELAY_LOW), .DELAY_MID(DELAY_MID), .DELAY_HIGH(DELAY_HIGH), \
    .REF_START(REF_START)

`endif
