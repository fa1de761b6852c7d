// Settling record: the output DC after GAIN steps, with the offset servos running from CAL_DONE
`timescale 1ns / 1ps

module record_settling_tb #(
    parameter real STEP_NS = 10.0
);

    localparam real PERIOD_NS = 250.0;
    localparam int CAL_LIMIT = 60;
    localparam real SAMPLE_NS = 50.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [3:0] gain = 4'd0;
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

    initial begin
        string cases_file;
        string waveform_file;
        int cases_fd;
        int waveform_fd;
        int count;
        int runs;
        int from_code;
        int to_code;
        int fast;
        int clocks;
        real source_v;
        real before_us;
        real after_us;
        real step_at;

        if (!$value$plusargs("cases=%s", cases_file)) $fatal(1, "no +cases=FILE given");
        if (!$value$plusargs("waveform=%s", waveform_file)) $fatal(1, "no +waveform=FILE given");
        if (!$value$plusargs("before_us=%f", before_us)) $fatal(1, "no +before_us=TIME given");
        if (!$value$plusargs("after_us=%f", after_us)) $fatal(1, "no +after_us=TIME given");
        cases_fd = $fopen(cases_file, "r");
        if (cases_fd == 0) $fatal(1, "cannot open %s", cases_file);
        waveform_fd = $fopen(waveform_file, "w");
        if (waveform_fd == 0) $fatal(1, "cannot write %s", waveform_file);

        runs = 0;
        while (!$feof(cases_fd)) begin
            count = $fscanf(cases_fd, "%d %d %d %f\n", from_code, to_code, fast, source_v);
            if (count != 4) begin
                if ($feof(cases_fd)) break;
                $fatal(1, "cannot read case %0d of %s", runs + 1, cases_file);
            end

            // Without the fast mode DCOC_FAST is held low at the model, CAL_DONE's window included
            if (fast == 0) force dut.model.DCOC_FAST = 1'b0;
            else release dut.model.DCOC_FAST;

            // Calibration with the source's DC on the input and the servos enabled, then the
            // first code for the settling time asked
            rst_n = 1'b0;
            dcoc_en = 1'b1;
            gain = from_code[3:0];
            vin = source_v;
            #(PERIOD_NS);
            @(negedge clk) rst_n = 1'b1;
            clocks = 0;
            while (cal_done !== 1'b1 && clocks < CAL_LIMIT) begin
                @(negedge clk);
                clocks++;
            end
            if (cal_done !== 1'b1) $fatal(1, "case %0d did not reach CAL_DONE", runs);
            #(before_us * 1e3);

            // GAIN step on a falling edge, applied on the next rising one
            @(negedge clk) gain = to_code[3:0];
            step_at = $realtime + PERIOD_NS / 2.0;
            while ($realtime < step_at + after_us * 1e3) begin
                $fdisplay(waveform_fd, "%0d %.1f %.6e %b", runs, $realtime - step_at, vout, dcoc_fast);
                #(SAMPLE_NS);
            end
            $display("case %0d: code %0d to %0d, fast mode %0d, source %.1f mV, TRIM %0d", runs, from_code, to_code,
                     fast, source_v * 1e3, trim);
            runs++;
        end
        release dut.model.DCOC_FAST;
        $fclose(cases_fd);
        $fclose(waveform_fd);
        $display("summary: %0d cases", runs);
        $finish;
    end

endmodule
