// Flat-vector wrapper of tramp_ctrl for d_cosim

// vlnggen regroups ports by width and d_cosim takes every vector MSB first,
// so the wrapper presents one input vector and two output vectors of 23 and 24
// bits whose bits run in the order of the d_cosim node lists. The 47 outputs are
// split in two because the d_cosim shim builds its bit masks as int (1 << i), so
// a port wider than 31 bits reads the wrong bits.
module tramp_ctrl_cosim (
    input  logic [7:0]  pins_in,
    output logic [22:0] pins_out_first,
    output logic [23:0] pins_out_second
);

    logic [3:0] gain;
    logic [7:0] sel1;
    logic [7:0] sel2;
    logic [6:0] cc1;
    logic [6:0] cc2;
    logic [5:0] trim;
    logic [5:0] trim_q;
    logic half;
    logic short_input;
    logic cmp_en;
    logic cal_done;
    logic dcoc_fast;
    logic [46:0] listed;

    // Node order CLK RST_N GAIN0..GAIN3 COMP COMP_Q
    assign gain = {pins_in[2], pins_in[3], pins_in[4], pins_in[5]};

    tramp_ctrl controller (
        .CLK       (pins_in[7]),
        .RST_N     (pins_in[6]),
        .GAIN      (gain),
        .COMP      (pins_in[1]),
        .COMP_Q    (pins_in[0]),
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

    // Node order SEL1_0 first, DCOC_FAST last
    assign listed = {dcoc_fast, cal_done, cmp_en, short_input, half, trim_q, trim, cc2, cc1, sel2, sel1};

    always_comb begin
        for (int i = 0; i < 23; i++) pins_out_first[22 - i] = listed[i];
        for (int i = 0; i < 24; i++) pins_out_second[23 - i] = listed[23 + i];
    end

endmodule
