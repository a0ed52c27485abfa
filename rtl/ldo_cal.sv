// Offset trim search and clock gate

`timescale 1ns / 1ps
`default_nettype none

module ldo_cal (
    input  wire       CLK,
    input  wire       RST_N,
    input  wire       CMP,
    output reg  [5:0] TRIM,
    output reg        CAL,
    output wire       PRESET,
    output reg        DONE
);

    localparam logic [5:0] NO_TRIM = 6'b100000;
    localparam logic [1:0] SETTLE_LAST = 2'd2;

    logic       gated_clock;
    logic [1:0] reset_sync;
    logic       reset_n;
    logic [5:0] trial;
    logic [1:0] settle;
    logic       preset_enable;
    logic       preset_rise;
    logic       preset_fall;

    // Gate the register clock after the search
    sky130_fd_sc_hd__dlclkp_1 register_gate (
        .GCLK (gated_clock),
        .GATE (~DONE),
        .CLK  (CLK)
    );

    // Synchronise the reset release
    always_ff @(posedge gated_clock or negedge RST_N) begin
        if (!RST_N) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Search one bit a cycle, MSB first
    // Three settle cycles, with trial empty, come first: at ss_1v50_0C the amplifier's tail and
    // pull-up mirror need about 160 us after the end of the supply ramp to reach their working levels.
    // A decided bit is kept while CMP is low: OUT is then above the trip point.
    always_ff @(posedge gated_clock or negedge reset_n) begin
        if (!reset_n) begin
            TRIM   <= NO_TRIM;
            trial  <= 6'b000000;
            settle <= 2'd0;
            CAL    <= 1'b1;
            DONE   <= 1'b0;
        end else if (!DONE) begin
            if (trial == 6'b000000) begin
                if (settle == SETTLE_LAST) trial <= NO_TRIM;
                else                       settle <= settle + 2'd1;
            end else begin
                TRIM  <= (TRIM & ~(trial & {6{CMP}})) | (trial >> 1);
                trial <= trial >> 1;
                if (trial[0]) begin
                    CAL  <= 1'b0;
                    DONE <= 1'b1;
                end
            end
        end
    end

    // Preset SENSE in the high half of each search cycle
    // PRESET is the XOR of a flop toggled on the rising edge and one that follows it on the falling
    // edge, so it cannot glitch. Launched by flops on the register clock, it reaches the sense stage
    // only after every flop has sampled CMP on that edge. PRESET from a clock gate rose ahead of the
    // flops' clock tree, and the sense stage then pulled CMP low inside their hold window.
    assign preset_enable = reset_n & ~DONE & ~trial[0];

    always_ff @(posedge gated_clock or negedge reset_n) begin
        if (!reset_n)           preset_rise <= 1'b0;
        else if (preset_enable) preset_rise <= ~preset_rise;
    end

    always_ff @(negedge gated_clock or negedge reset_n) begin
        if (!reset_n) preset_fall <= 1'b0;
        else          preset_fall <= preset_rise;
    end

    assign PRESET = preset_rise ^ preset_fall;

endmodule

`default_nettype wire
