// Spectrum record: the model at code 14 after calibration, with a long 2.5 MHz tone
`timescale 1ns / 1ps

module record_spectrum_tb #(
    parameter real STEP_NS = 1.0,
    parameter int PERIODS = 2000
);

    localparam real PI = 3.14159265358979;
    localparam real PERIOD_NS = 250.0;
    localparam real TONE_PERIOD_NS = 400.0;
    localparam int SETTLE_PERIODS = 16;
    localparam int GAIN_PERIODS = 8;
    localparam real SWING_VPPD = 0.6;
    localparam real PROBE_PEAK_V = 0.01;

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

    // Tone on a whole number of model steps a period; the output is taken once a step
    task automatic tone(input real amplitude, input int periods, input int fd, output real magnitude);
        int steps;
        real phase;
        real re;
        real im;
        steps = $rtoi(TONE_PERIOD_NS / STEP_NS + 0.5);
        re = 0.0;
        im = 0.0;
        for (int n = 0; n < (SETTLE_PERIODS + periods) * steps; n++) begin
            phase = 2.0 * PI * (n + 1) / steps;
            vin = amplitude * $sin(phase);
            #(STEP_NS);
            if (n >= SETTLE_PERIODS * steps) begin
                re += vout * $cos(phase);
                im += vout * $sin(phase);
                if (fd != 0) $fdisplay(fd, "%.12e", vout);
            end
        end
        magnitude = 2.0 * $sqrt(re * re + im * im) / (periods * steps);
        vin = 0.0;
    endtask

    initial begin
        string samples_file;
        int samples_fd;
        real probe;
        real gain_linear;
        real amplitude;
        real fundamental;

        if (!$value$plusargs("samples=%s", samples_file)) $fatal(1, "no +samples=FILE given");
        if ($rtoi(TONE_PERIOD_NS / STEP_NS + 0.5) * STEP_NS != TONE_PERIOD_NS)
            $fatal(1, "STEP_NS %g does not divide the tone's period", STEP_NS);

        // Calibration, then code 14 with the input short released
        #(PERIOD_NS);
        @(negedge clk) rst_n = 1'b1;
        fork
            wait (cal_done === 1'b1);
            #(100.0 * PERIOD_NS) $fatal(1, "no CAL_DONE within 100 clocks");
        join_any
        disable fork;
        repeat (4) @(negedge clk);
        $display("calibrated: TRIM %0d, output offset %.3f mV", trim, vout * 1e3);

        // Gain at 2.5 MHz from a small tone, then the record at 0.6 Vppd
        tone(PROBE_PEAK_V / $pow(10.0, 42.0 / 20.0), GAIN_PERIODS, 0, probe);
        gain_linear = probe / (PROBE_PEAK_V / $pow(10.0, 42.0 / 20.0));
        amplitude = SWING_VPPD / 2.0 / gain_linear;
        $display("gain at code 14: %.4f dB, input %.4f mVpp differential", 20.0 * $log10(gain_linear),
                 2.0 * amplitude * 1e3);

        samples_fd = $fopen(samples_file, "w");
        if (samples_fd == 0) $fatal(1, "cannot write %s", samples_file);
        $fdisplay(samples_fd, "# step_ns %.6f periods %0d steps_per_period %0d", STEP_NS, PERIODS,
                  $rtoi(TONE_PERIOD_NS / STEP_NS + 0.5));
        tone(amplitude, PERIODS, samples_fd, fundamental);
        $fclose(samples_fd);
        $display("summary: %0d periods, %.4f Vppd at the output", PERIODS, 2.0 * fundamental);
        $finish;
    end

endmodule
