// Tramp model bench: gain at 2.5 MHz per code and HD3 at code 14
`timescale 1ns / 1ps

module model_tb;

    localparam real PI = 3.14159265358979;
    localparam real FREQUENCY = 2.5e6;
    localparam real PERIOD_NS = 400.0;
    localparam int SETTLE_PERIODS = 3;
    localparam int GAIN_PERIODS = 4;
    localparam int HD3_PERIODS = 32;
    localparam real HD3_SWING_VPPD = 0.6;

    real vin = 0.0;
    real vout;
    real vmid;
    logic clk = 1'b0;
    logic [7:0] sel1, sel2;
    logic [6:0] cc1, cc2;
    logic [5:0] trim = 6'd32;
    logic half = 1'b0;
    logic short_input = 1'b0;
    logic cmp_en = 1'b0;
    logic dcoc_en = 1'b0;
    logic dcoc_fast = 1'b0;
    logic comp;

    tramp_model model (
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

    // Gain law as the controller decodes it (15 as 14)
    task automatic apply_code(input int code);
        int k1, k2;
        if (code > 14) code = 14;
        k1 = (code > 7) ? 7 : code;
        k2 = code - k1;
        sel1 = 8'h01 << k1;
        sel2 = 8'h01 << k2;
        cc1 = 7'h7f >> k1;
        cc2 = 7'h7f >> k2;
    endtask

    // Sine drive with a single-bin DFT of input and output at the harmonic asked for
    task automatic run_tone(input real amplitude, input int periods, input int harmonic,
                            output real in_magnitude, output real out_fundamental, output real out_harmonic);
        real t, x, phase, in_re, in_im, out_re, out_im, h_re, h_im;
        int steps;
        in_re = 0.0;
        in_im = 0.0;
        out_re = 0.0;
        out_im = 0.0;
        h_re = 0.0;
        h_im = 0.0;
        steps = $rtoi(PERIOD_NS / model.STEP_NS + 0.5);

        for (int n = 0; n < (SETTLE_PERIODS + periods) * steps; n++) begin
            t = (n + 1) * model.STEP_NS * 1e-9;
            phase = 2.0 * PI * FREQUENCY * t;
            vin = amplitude * $sin(phase);
            #(model.STEP_NS);
            if (n >= SETTLE_PERIODS * steps) begin
                in_re += vin * $cos(phase);
                in_im += vin * $sin(phase);
                out_re += vout * $cos(phase);
                out_im += vout * $sin(phase);
                h_re += vout * $cos(harmonic * phase);
                h_im += vout * $sin(harmonic * phase);
            end
        end
        in_magnitude = 2.0 * $sqrt(in_re * in_re + in_im * in_im) / (periods * steps);
        out_fundamental = 2.0 * $sqrt(out_re * out_re + out_im * out_im) / (periods * steps);
        out_harmonic = 2.0 * $sqrt(h_re * h_re + h_im * h_im) / (periods * steps);
        vin = 0.0;
    endtask

    real gain_db [16];

    initial begin
        real in_magnitude, out_fundamental, out_harmonic, amplitude, gain, hd3_dbc;

        // The model loads its parameters at time 0
        #(model.STEP_NS / 2.0);

        // Gain per code, with about 10 mV peak at the output
        for (int code = 0; code < 16; code++) begin
            apply_code(code);
            amplitude = 0.01 * $pow(10.0, -3.0 * ((code > 14) ? 14 : code) / 20.0);
            run_tone(amplitude, GAIN_PERIODS, 3, in_magnitude, out_fundamental, out_harmonic);
            gain_db[code] = 20.0 * $log10(out_fundamental / in_magnitude);
            $display("model_gain_c%0d_db = %.6f", code, gain_db[code]);
        end

        // HD3 at code 14 with the output at 0.6 Vppd
        apply_code(14);
        amplitude = HD3_SWING_VPPD / 2.0 / $pow(10.0, gain_db[14] / 20.0);
        run_tone(amplitude, HD3_PERIODS, 3, in_magnitude, out_fundamental, out_harmonic);
        hd3_dbc = 20.0 * $log10(out_harmonic / out_fundamental);
        $display("model_vout_vppd = %.6f", 2.0 * out_fundamental);
        $display("model_hd3_dbc = %.3f", hd3_dbc);
        $display("model_select_faults = %0d", model.select_faults);
        $finish;
    end

endmodule
