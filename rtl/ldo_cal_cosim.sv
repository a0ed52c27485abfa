// Co-simulation wrapper for ldo_cal

`timescale 1ns / 1ps
`default_nettype none

// in = {CMP, RST_N, CLK}, out = {DONE, PRESET, CAL, TRIM[5:0]}
module ldo_cal_cosim (
    input  wire [2:0] in,
    output wire [8:0] out
);

    ldo_cal calibration (
        .CLK    (in[0]),
        .RST_N  (in[1]),
        .CMP    (in[2]),
        .TRIM   (out[5:0]),
        .CAL    (out[6]),
        .PRESET (out[7]),
        .DONE   (out[8])
    );

endmodule

`default_nettype wire
