// uvhold_sc__fill_2 functional model

`timescale 1ns / 1ps
`default_nettype none

module uvhold_sc__fill_2 (
`ifdef USE_POWER_PINS
    inout  wire VDDC,
    inout  wire VGND,
    inout  wire VNB,
    inout  wire VPB,
    inout  wire VPWR
`endif
);

endmodule

`default_nettype wire
