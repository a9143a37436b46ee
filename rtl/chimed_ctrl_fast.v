// chimed_ctrl_fast: chimed_ctrl with small timing parameters for short
// transients (d_cosim smoke bench, mixed-signal benches). Same ports, same order.
// For the Verilator build, override with -GRETRY_EN=0 etc. (vlnggen passes its arguments on).
`timescale 1ns/1ps
`default_nettype none
module chimed_ctrl_fast #(
    parameter integer RAMP_STEP_CYCLES = 4,
    parameter integer OC_QUAL          = 3,
    parameter integer RETRY_CYCLES     = 20,
    parameter integer RETRY_EN         = 1
) (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       en,
    input  wire [2:0] trim_in,
    input  wire [1:0] dt_in,
    input  wire       scs_n,
    input  wire       sdi,
    input  wire       oc,
    output wire [2:0] trim,
    output wire [1:0] dt,
    output wire       bridge_en,
    output wire       mute,
    output wire [3:0] ramp,
    output wire       fault,
    output wire [3:0] fault_count
);
    chimed_ctrl #(.RAMP_STEP_CYCLES(RAMP_STEP_CYCLES), .OC_QUAL(OC_QUAL),
                  .RETRY_CYCLES(RETRY_CYCLES), .RETRY_EN(RETRY_EN)) u (
        .clk(clk), .rst_n(rst_n), .en(en), .trim_in(trim_in), .dt_in(dt_in),
        .scs_n(scs_n), .sdi(sdi), .oc(oc),
        .trim(trim), .dt(dt), .bridge_en(bridge_en), .mute(mute), .ramp(ramp),
        .fault(fault), .fault_count(fault_count));
endmodule
`default_nettype wire
