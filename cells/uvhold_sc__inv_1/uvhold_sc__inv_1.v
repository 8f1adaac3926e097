// uvhold_sc__inv_1 functional model

`timescale 1ns / 1ps
`default_nettype none

module uvhold_sc__inv_1 (
    output wire Y,
    input  wire A
`ifdef USE_POWER_PINS
    ,
    inout  wire VDDC,
    inout  wire VGND,
    inout  wire VNB,
    inout  wire VPB,
    inout  wire VPWR
`endif
);

    assign Y = ~A;

endmodule

`default_nettype wire
