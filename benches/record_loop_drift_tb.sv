// Drift record: residual offsets that drift with temperature after a calibration at 27 C, with the offset servos on and off
`timescale 1ns / 1ps

module record_loop_drift_tb #(
    parameter real STEP_NS = 10.0
);

    localparam real PERIOD_NS = 250.0;
    localparam int CAL_LIMIT = 60;
    localparam real SETTLE_NS = 2000.0;
    localparam real PROBE_V = 1.0e-4;
    localparam real START_C = 27.0;
    localparam real SPAN_C = 67.0;
    localparam real STAIR_C = 0.5;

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

    // Calibration at code 14 from reset with the servos enabled or not
    task automatic calibrate(input bit servos);
        int clocks;
        rst_n = 1'b0;
        dcoc_en = servos;
        #(PERIOD_NS);
        @(negedge clk) rst_n = 1'b1;
        clocks = 0;
        while (cal_done !== 1'b1 && clocks < CAL_LIMIT) begin
            @(negedge clk);
            clocks++;
        end
        if (cal_done !== 1'b1) $fatal(1, "no CAL_DONE within %0d clocks", CAL_LIMIT);
    endtask

    // Input-referred residual at code 14 against temperature, straight between the three records
    real celsius [3];
    real residual_v [3];

    function automatic real residual_at(input real temperature);
        int other;
        other = (temperature < START_C) ? 1 : 2;
        return residual_v[0] + (residual_v[other] - residual_v[0]) * (temperature - START_C)
               / (celsius[other] - START_C);
    endfunction

    // Core 1's offset that gives that residual with the trim held, from the model's own slope
    real base_offset;
    real base_out;
    real out_per_volt;
    real dc_gain;

    function automatic real offset_for(input real residual);
        return base_offset + (residual * dc_gain - base_out) / out_per_volt;
    endfunction

    initial begin
        string samples_file;
        string results_file;
        int samples_fd;
        int results_fd;
        int count;
        int runs;
        int sample;
        real ramp_us;
        real hold_us;
        real on_end [3];
        real off_end [3];
        real on_peak;
        real from_c;
        real to_c;
        real temperature;
        real legs [4];
        int stairs;
        int dwell;

        if (!$value$plusargs("samples=%s", samples_file)) $fatal(1, "no +samples=FILE given");
        if (!$value$plusargs("results=%s", results_file)) $fatal(1, "no +results=FILE given");
        if (!$value$plusargs("ramp_us=%f", ramp_us)) $fatal(1, "no +ramp_us=TIME given");
        if (!$value$plusargs("hold_us=%f", hold_us)) $fatal(1, "no +hold_us=TIME given");
        samples_fd = $fopen(samples_file, "r");
        if (samples_fd == 0) $fatal(1, "cannot open %s", samples_file);
        results_fd = $fopen(results_file, "w");
        if (results_fd == 0) $fatal(1, "cannot write %s", results_file);
        celsius[0] = START_C;
        celsius[1] = -40.0;
        celsius[2] = 85.0;

        // Servos off: the residual the trim leaves, the output per volt at core 1's input and the
        // DC gain at code 14, each from the model's own output
        #(PERIOD_NS);
        calibrate(0);
        #(SETTLE_NS);
        base_offset = dut.model.offset1_v;
        base_out = vout;
        dut.model.override("offset1_v", base_offset + PROBE_V);
        #(SETTLE_NS);
        out_per_volt = (vout - base_out) / PROBE_V;
        dut.model.override("offset1_v", base_offset);
        vin = PROBE_V;
        #(SETTLE_NS);
        dc_gain = (vout - base_out) / PROBE_V;
        vin = 0.0;
        $display("trim %0d, residual %.4f mV at the input, gain %.2f, %.2f V at the output per V at core 1",
                 trim, base_out / dc_gain * 1e3, dc_gain, out_per_volt);

        // Temperature legs: 27 to -40, -40 to 85 and 85 to 27 C, each held at its end
        legs[0] = START_C;
        legs[1] = celsius[1];
        legs[2] = celsius[2];
        legs[3] = START_C;

        runs = 0;
        while (!$feof(samples_fd)) begin
            count = $fscanf(samples_fd, "%d %f %f %f\n", sample, residual_v[0], residual_v[1], residual_v[2]);
            if (count != 4) begin
                if ($feof(samples_fd)) break;
                $fatal(1, "cannot read sample %0d of %s", runs + 1, samples_file);
            end

            // Servos on from CAL_DONE, the sample's residual at 27 C, then the temperature legs
            dut.model.override("offset1_v", base_offset);
            calibrate(1);
            dut.model.override("offset1_v", offset_for(residual_v[0]));
            #(hold_us * 1e3);
            on_peak = 0.0;
            on_end[0] = vout;
            // The temperature moves in stairs of STAIR_C, SPAN_C in ramp_us
            dwell = $rtoi(ramp_us * 1e3 * STAIR_C / SPAN_C / STEP_NS + 0.5);
            for (int leg = 0; leg < 3; leg++) begin
                from_c = legs[leg];
                to_c = legs[leg + 1];
                stairs = $rtoi(((to_c > from_c) ? to_c - from_c : from_c - to_c) / STAIR_C + 0.5);
                for (int n = 1; n <= stairs; n++) begin
                    temperature = from_c + (to_c - from_c) * n / stairs;
                    dut.model.override("offset1_v", offset_for(residual_at(temperature)));
                    repeat (dwell) begin
                        #(STEP_NS);
                        if (vout > on_peak || -vout > on_peak) on_peak = (vout > 0.0) ? vout : -vout;
                    end
                end
                #(hold_us * 1e3);
                if (leg < 2) on_end[leg + 1] = vout;
            end

            // Servos off, the same residuals held
            dcoc_en = 1'b0;
            for (int point = 0; point < 3; point++) begin
                dut.model.override("offset1_v", offset_for(residual_v[point]));
                #(SETTLE_NS);
                off_end[point] = vout;
            end
            $fdisplay(results_fd, "%0d %.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e", sample, residual_v[0],
                      residual_v[1], residual_v[2], off_end[0], off_end[1], off_end[2], on_end[0], on_end[1],
                      on_end[2], on_peak, dc_gain);
            runs++;
        end
        $fclose(samples_fd);
        $fclose(results_fd);
        $display("summary: %0d samples", runs);
        $finish;
    end

endmodule
