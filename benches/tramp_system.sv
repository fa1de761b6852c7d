// Controller around the real-number model of one channel (COMP_Q tied to COMP); the ports carry the testbenches' signal names for .*
`timescale 1ns / 1ps

module tramp_system #(
    parameter real STEP_NS = 1.0
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] gain,
    input  logic       dcoc_en,
    input  real        vin,
    output real        vout,
    output real        vmid,
    output logic       comp,
    output logic [7:0] sel1,
    output logic [7:0] sel2,
    output logic [6:0] cc1,
    output logic [6:0] cc2,
    output logic [5:0] trim,
    output logic       half,
    output logic       short_input,
    output logic       cmp_en,
    output logic       cal_done,
    output logic       dcoc_fast
);

    tramp_ctrl controller (
        .CLK       (clk),
        .RST_N     (rst_n),
        .GAIN      (gain),
        .COMP      (comp),
        .COMP_Q    (comp),
        .SEL1      (sel1),
        .SEL2      (sel2),
        .CC1       (cc1),
        .CC2       (cc2),
        .TRIM      (trim),
        .TRIM_Q    (),
        .HALF      (half),
        .SHORT     (short_input),
        .CMP_EN    (cmp_en),
        .CAL_DONE  (cal_done),
        .DCOC_FAST (dcoc_fast)
    );

    tramp_model #(.STEP_NS(STEP_NS)) model (
        .VIN       (vin),
        .CLK       (clk),
        .SEL1      (sel1),
        .SEL2      (sel2),
        .CC1       (cc1),
        .CC2       (cc2),
        .TRIM      (trim),
        .HALF      (half),
        .SHORT     (short_input),
        .CMP_EN    (cmp_en),
        .DCOC_EN   (dcoc_en),
        .DCOC_FAST (dcoc_fast),
        .VOUT      (vout),
        .VMID      (vmid),
        .COMP      (comp)
    );

endmodule
