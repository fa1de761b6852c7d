// Calibration record: tramp_ctrl trims the model over a list of input offsets
`timescale 1ns / 1ps

module record_calibration_tb #(
    parameter real STEP_NS = 10.0
);

    localparam real PERIOD_NS = 250.0;
    localparam int CAL_LIMIT = 60;
    localparam int SETTLE_CLOCKS = 2;
    localparam real EXAMPLE_OFFSET_V = 3.0e-3;
    localparam real GAIN_STEP_V = 1.0e-4;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [3:0] gain = 4'd14;
    logic       dcoc_en = 1'b0;
    real        vin = 0.0;
    real        vout;
    real        vmid;
    logic       comp;
    logic [7:0] sel1;
    logic [7:0] sel2;
    logic [6:0] cc1;
    logic [6:0] cc2;
    logic [5:0] trim;
    logic       half;
    logic       short_input;
    logic       cmp_en;
    logic       cal_done;
    logic       dcoc_fast;

    tramp_system #(.STEP_NS(STEP_NS)) dut (.*);

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // Waveform of the example run, one line a model step
    int waveform_fd = 0;
    bit recording = 0;
    real release_ns = 0.0;

    always #(STEP_NS) if (recording)
        $fdisplay(waveform_fd, "%.1f %.6e %0d %b", $realtime - release_ns, vout, trim, cal_done);

    // Reset, then wait for CAL_DONE; returns the clocks taken, or -1
    task automatic calibrate(input real input_offset_v, input bit record, output int clocks);
        rst_n = 1'b0;
        dut.model.override("offset1_v", input_offset_v * (1.0 - dut.model.tap1[7]));
        #(PERIOD_NS);
        @(negedge clk) rst_n = 1'b1;
        release_ns = $realtime;
        recording = record;
        clocks = 0;
        while (cal_done !== 1'b1 && clocks < CAL_LIMIT) begin
            @(negedge clk);
            clocks++;
        end
        if (cal_done !== 1'b1) clocks = -1;
        repeat (SETTLE_CLOCKS) @(negedge clk);
    endtask

    initial begin
        string offsets_file;
        string results_file;
        string waveform_file;
        int offsets_fd;
        int results_fd;
        int clocks;
        int runs;
        int count;
        real offset;
        real zero_level;
        real gain_dc;

        if (!$value$plusargs("offsets=%s", offsets_file)) $fatal(1, "no +offsets=FILE given");
        if (!$value$plusargs("results=%s", results_file)) $fatal(1, "no +results=FILE given");
        if (!$value$plusargs("waveform=%s", waveform_file)) $fatal(1, "no +waveform=FILE given");
        offsets_fd = $fopen(offsets_file, "r");
        if (offsets_fd == 0) $fatal(1, "cannot open %s", offsets_file);
        results_fd = $fopen(results_file, "w");
        waveform_fd = $fopen(waveform_file, "w");
        if (results_fd == 0 || waveform_fd == 0) $fatal(1, "cannot write the results or the waveform");

        // Example run, recorded from reset release to a few clocks after CAL_DONE
        #(PERIOD_NS);
        calibrate(EXAMPLE_OFFSET_V, 1, clocks);
        repeat (4) @(negedge clk);
        recording = 0;
        $fclose(waveform_fd);
        if (clocks < 0) $fatal(1, "the example run did not reach CAL_DONE");

        // DC gain at code 14 with the input short released
        zero_level = vout;
        vin = GAIN_STEP_V;
        repeat (4) @(negedge clk);
        gain_dc = (vout - zero_level) / GAIN_STEP_V;
        vin = 0.0;
        $display("example run: %.2f mV at the input, TRIM %0d, CAL_DONE after %0d clocks", EXAMPLE_OFFSET_V * 1e3,
                 trim, clocks);
        $display("gain at code 14: %.2f (%.3f dB)", gain_dc, 20.0 * $log10(gain_dc));
        if (!(gain_dc > 1.0)) $fatal(1, "the gain at code 14 reads %g", gain_dc);

        // Runs
        runs = 0;
        while (!$feof(offsets_fd)) begin
            count = $fscanf(offsets_fd, "%f\n", offset);
            if (count != 1) begin
                if ($feof(offsets_fd)) break;
                $fatal(1, "cannot read offset %0d of %s", runs + 1, offsets_file);
            end
            calibrate(offset, 0, clocks);
            $fdisplay(results_fd, "%0d %.6e %0d %0d %.6e", runs, offset, clocks, trim, vout / gain_dc);
            runs++;
        end
        $fclose(offsets_fd);
        $fclose(results_fd);
        $display("summary: %0d runs", runs);
        $finish;
    end

endmodule
