// Controller around two real-number models, the I and Q channels; the ports carry the testbench's signal names for .*
`timescale 1ns / 1ps

module tramp_system_iq #(
    parameter real STEP_NS = 1.0
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] gain,
    input  logic       dcoc_en,
    input  real        vin,
    input  real        vin_q,
    output real        vout,
    output real        vout_q,
    output real        vmid,
    output real        vmid_q,
    output logic       comp,
    output logic       comp_q,
    output logic [7:0] sel1,
    output logic [7:0] sel2,
    output logic [6:0] cc1,
    output logic [6:0] cc2,
    output logic [5:0] trim,
    output logic [5:0] trim_q,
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
        .COMP_Q    (comp_q),
        .SEL1      (sel1),
        .SEL2      (sel2),
        .CC1       (cc1),
        .CC2       (cc2),
        .TRIM      (trim),
        .TRIM_Q    (trim_q),
        .HALF      (half),
        .SHORT     (short_input),
        .CMP_EN    (cmp_en),
        .CAL_DONE  (cal_done),
        .DCOC_FAST (dcoc_fast)
    );

    // I channel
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

    // Q channel
    tramp_model #(.STEP_NS(STEP_NS)) model_q (
        .VIN       (vin_q),
        .CLK       (clk),
        .SEL1      (sel1),
        .SEL2      (sel2),
        .CC1       (cc1),
        .CC2       (cc2),
        .TRIM      (trim_q),
        .HALF      (half),
        .SHORT     (short_input),
        .CMP_EN    (cmp_en),
        .DCOC_EN   (dcoc_en),
        .DCOC_FAST (dcoc_fast),
        .VOUT      (vout_q),
        .VMID      (vmid_q),
        .COMP      (comp_q)
    );

endmodule
