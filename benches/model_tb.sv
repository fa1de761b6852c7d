// Tramp model bench: gain and -3 dB bandwidth per code, the servos' effect in band, HD3 at code 14
`timescale 1ns / 1ps

module model_tb;

    localparam real PI = 3.14159265358979;
    localparam real PERIOD_NS = 400.0;
    localparam int SETTLE_PERIODS = 3;
    localparam int GAIN_PERIODS = 4;
    localparam int HD3_PERIODS = 32;
    localparam real HD3_SWING_VPPD = 0.6;
    localparam real DC_SETTLE_NS = 500.0;
    localparam real BW_HIGH_HZ = 100e6;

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

    // Sine drive with a single-bin DFT of input and output at the harmonic asked for, on a whole
    // number of model steps a period, starting at the phase given
    task automatic run_tone(input real amplitude, input int steps, input int periods, input int harmonic,
                            input real start_phase, output real in_magnitude, output real out_fundamental,
                            output real out_harmonic);
        real x, phase, in_re, in_im, out_re, out_im, h_re, h_im;
        in_re = 0.0;
        in_im = 0.0;
        out_re = 0.0;
        out_im = 0.0;
        h_re = 0.0;
        h_im = 0.0;

        for (int n = 0; n < (SETTLE_PERIODS + periods) * steps; n++) begin
            phase = 2.0 * PI * (n + 1) / steps + start_phase;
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

    function automatic int steps_at(input real frequency);
        return $rtoi(1e9 / frequency / model.STEP_NS + 0.5);
    endfunction

    function automatic real frequency_of(input int steps);
        return 1e9 / (steps * model.STEP_NS);
    endfunction

    // Gain in dB at a period of the given steps, from a tone of about 10 mV peak at the output
    task automatic tone_gain(input real dc_gain, input int steps, output real gain);
        real in_magnitude, out_fundamental, out_harmonic;
        run_tone(0.01 / dc_gain, steps, GAIN_PERIODS, 3, 0.0, in_magnitude, out_fundamental, out_harmonic);
        gain = 20.0 * $log10(out_fundamental / in_magnitude);
    endtask

    // DC gain from two input levels, so that the trim's offset cancels, then the -3 dB frequency
    // by bisection on the period in whole steps, from 2.5 MHz up, and a log-log interpolation
    // between the last two
    task automatic bandwidth(input real gain_if_db, input int if_steps, output real mhz);
        real level, high_out, low_out, dc_gain, reference, gain_fast, gain_slow, gain_middle;
        int fast_steps, slow_steps, middle;
        level = 0.01 * $pow(10.0, -gain_if_db / 20.0);
        vin = level;
        #(DC_SETTLE_NS);
        high_out = vout;
        vin = -level;
        #(DC_SETTLE_NS);
        low_out = vout;
        vin = 0.0;
        dc_gain = (high_out - low_out) / (2.0 * level);
        reference = 20.0 * $log10(dc_gain) - 3.0;

        slow_steps = if_steps;
        gain_slow = gain_if_db;
        fast_steps = steps_at(BW_HIGH_HZ);
        tone_gain(dc_gain, fast_steps, gain_fast);
        if (!(gain_slow > reference && gain_fast < reference)) begin
            mhz = -1.0;
            return;
        end
        while (slow_steps - fast_steps > 1) begin
            middle = (slow_steps + fast_steps) / 2;
            tone_gain(dc_gain, middle, gain_middle);
            if (gain_middle > reference) begin
                slow_steps = middle;
                gain_slow = gain_middle;
            end else begin
                fast_steps = middle;
                gain_fast = gain_middle;
            end
        end
        mhz = $exp($ln(frequency_of(slow_steps)) + (reference - gain_slow) / (gain_fast - gain_slow)
                   * ($ln(frequency_of(fast_steps)) - $ln(frequency_of(slow_steps)))) / 1e6;
    endtask

    real gain_db [16];

    initial begin
        real in_magnitude, out_fundamental, out_harmonic, amplitude, gain, hd3_dbc, mhz, off_db, on_db;
        int tone_steps;

        // The model loads its parameters at time 0
        #(model.STEP_NS / 2.0);
        tone_steps = $rtoi(PERIOD_NS / model.STEP_NS + 0.5);

        // Gain per code, with about 10 mV peak at the output
        for (int code = 0; code < 16; code++) begin
            apply_code(code);
            amplitude = 0.01 * $pow(10.0, -3.0 * ((code > 14) ? 14 : code) / 20.0);
            run_tone(amplitude, tone_steps, GAIN_PERIODS, 3, 0.0, in_magnitude, out_fundamental, out_harmonic);
            gain_db[code] = 20.0 * $log10(out_fundamental / in_magnitude);
            $display("model_gain_c%0d_db = %.6f", code, gain_db[code]);
        end

        // -3 dB bandwidth per code, servos off as in the transistors' run
        for (int code = 0; code < 16; code++) begin
            apply_code(code);
            bandwidth(gain_db[code], tone_steps, mhz);
            $display("model_bw_c%0d_mhz = %.6f", code, mhz);
        end

        // Gain at 2.5 MHz with the servos running against without. The trim's offset at TRIM 32
        // is cancelled at core 1's input first, and the tone starts at its peak, so that the
        // servos integrate a tone of zero mean and build no DC step whose settling would leak
        // into the DFT.
        model.override("offset1_v", model.offset1_v - model.trim_offset(trim, half));
        for (int code = 0; code < 16; code++) begin
            apply_code(code);
            amplitude = 0.01 * $pow(10.0, -3.0 * ((code > 14) ? 14 : code) / 20.0);
            dcoc_en = 1'b0;
            run_tone(amplitude, tone_steps, GAIN_PERIODS, 3, PI / 2.0, in_magnitude, out_fundamental, out_harmonic);
            off_db = 20.0 * $log10(out_fundamental / in_magnitude);
            dcoc_en = 1'b1;
            run_tone(amplitude, tone_steps, GAIN_PERIODS, 3, PI / 2.0, in_magnitude, out_fundamental, out_harmonic);
            on_db = 20.0 * $log10(out_fundamental / in_magnitude);
            $display("model_dcoc_shift_c%0d_db = %.6f", code, on_db - off_db);
        end
        dcoc_en = 1'b0;
        model.override("offset1_v", model.offset1_v + model.trim_offset(trim, half));

        // HD3 at code 14 with the output at 0.6 Vppd
        apply_code(14);
        amplitude = HD3_SWING_VPPD / 2.0 / $pow(10.0, gain_db[14] / 20.0);
        run_tone(amplitude, tone_steps, HD3_PERIODS, 3, 0.0, in_magnitude, out_fundamental, out_harmonic);
        hd3_dbc = 20.0 * $log10(out_harmonic / out_fundamental);
        $display("model_vout_vppd = %.6f", 2.0 * out_fundamental);
        $display("model_hd3_dbc = %.3f", hd3_dbc);
        $display("model_select_faults = %0d", model.select_faults);
        $finish;
    end

endmodule
