// Controller bench: tramp_ctrl calibrating the real-number model, and the reset test
`timescale 1ns / 1ps

module logic_tb;

    localparam real PERIOD_NS = 250.0;
    localparam real STEP_NS = 5.0;
    localparam real SETTLE_NS = 600.0;
    localparam int CAL_CLOCKS = 38;
    localparam int SETTLE_CLOCKS = 2;
    localparam int HOLD_CLOCKS = 4;
    localparam real TIE_LSB = 0.02;
    localparam real WATCHDOG_NS = 2.0e7;

    // Extremes of the model bench's figures over the five corners, at core 1's input
    localparam real CORNER_LSB_MIN_MV = 0.401;
    localparam string CORNER_LSB_MIN_AT = "ff_cold";
    localparam real CORNER_LSB_MAX_MV = 0.570;
    localparam string CORNER_LSB_MAX_AT = "ss_hot";
    localparam real CORNER_OFFSET1_MAX_MV = 1.0e-6;
    localparam string CORNER_OFFSET1_MAX_AT = "every corner";

    // Ranges driven here
    localparam real LSB_LOW_V = 0.25e-3;
    localparam real LSB_HIGH_V = 0.90e-3;
    localparam real COMP_OFFSET_V = 20.0e-3;
    localparam real COMP_DELAY_SLOW_NS = 200.0;
    localparam real FAR_BELOW = -40.0;
    localparam real FAR_ABOVE = 103.0;

    // Controller and amplifier
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [3:0] gain = 4'd14;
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

    tramp_system #(.STEP_NS(STEP_NS)) dut (.*);

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // Comparator decisions, counted as the cell takes its enable
    logic enable_seen = 1'b0;
    int evaluations = 0;
    always @(clk or cmp_en) if (clk === 1'b0) enable_seen = cmp_en;
    always @(posedge clk) if (enable_seen === 1'b1) evaluations++;

    // Checks
    int checks = 0;
    int failures = 0;

    task automatic check(input bit condition, input string label);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %s (at %0.1f ns)", label, $realtime);
        end
    endtask

    function automatic logic [7:0] onehot(input int k);
        logic [7:0] value;
        value = '0;
        value[k] = 1'b1;
        return value;
    endfunction

    function automatic logic [6:0] thermometer(input int k);
        logic [6:0] value;
        for (int j = 0; j < 7; j++) value[j] = (j < 7 - k);
        return value;
    endfunction

    function automatic bit decodes(input int c);
        int k1;
        int k2;
        k1 = (c > 7) ? 7 : c;
        k2 = c - k1;
        return sel1 === onehot(k1) && sel2 === onehot(k2) && cc1 === thermometer(k1) && cc2 === thermometer(k2);
    endfunction

    function automatic real magnitude(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    task automatic check_reset_values(input string label);
        check(trim === 6'd32 && half === 1'b1 && short_input === 1'b1 && cmp_en === 1'b0 && cal_done === 1'b0,
              {label, ": TRIM 32, HALF and SHORT high, CMP_EN and CAL_DONE low in reset"});
        check(decodes(14), {label, ": code 14 in reset"});
    endtask

    // Planted offsets
    //
    // A position p puts the trim level that nulls the comparator's input at p LSB on the code
    // axis, so the nearest code is round(p). The model's own output gives the slope and the null
    // before each group, with the controller held in reset (TRIM 32 and HALF high).
    real slope;
    real null_offset;
    string group_label;

    task automatic measure_null();
        real lsb;
        real first;
        real second;
        lsb = dut.model.trim_lsb_v;
        rst_n = 1'b0;
        dut.model.override("offset1_v", 0.0);
        #(SETTLE_NS);
        first = vout + dut.model.comp_offset_v;
        dut.model.override("offset1_v", -lsb);
        #(SETTLE_NS);
        second = vout + dut.model.comp_offset_v;
        slope = (second - first) / lsb;
        null_offset = (32.0 - dut.model.trim_center + dut.model.trim_half_lsb) * lsb + first / slope;
        $display("group %s: trim LSB %.4f mV, comparator offset %.1f mV, delay %.0f ns, null at %.4f mV, %.1f mV at the output per LSB",
                 group_label, lsb * 1e3, dut.model.comp_offset_v * 1e3, dut.model.comp_delay_ns, null_offset * 1e3,
                 slope * lsb * 1e3);
        check(slope * lsb > 1e-3, {group_label, ": the output falls by more than 1 mV per trim step"});
    endtask

    // One calibration from reset release; GAIN changes on every clock until CAL_DONE
    task automatic calibrate(input string label);
        int clocks;
        int enables;
        int ignored;
        clocks = 0;
        enables = 0;
        ignored = 0;
        @(negedge clk);
        evaluations = 0;
        rst_n = 1'b1;
        while (cal_done !== 1'b1 && clocks < 4 * CAL_CLOCKS) begin
            @(negedge clk);
            clocks++;
            if (cmp_en === 1'b1) enables++;
            if (cal_done !== 1'b1) begin
                if (!(short_input === 1'b1 && half === 1'b1 && decodes(14))) ignored++;
                gain = $urandom_range(15);
            end else begin
                gain = $urandom_range(1) ? 4'd15 : 4'd14;
            end
        end
        check(clocks == CAL_CLOCKS, $sformatf("%s: CAL_DONE %0d clocks after reset, expected %0d", label, clocks,
                                              CAL_CLOCKS));
        check(ignored == 0, $sformatf("%s: SHORT, HALF and code 14 held while GAIN moves (%0d clocks off)", label,
                                      ignored));
        check(enables == 6 && evaluations == 6,
              $sformatf("%s: six one-clock comparisons (%0d enabled clocks, %0d decisions)", label, enables,
                        evaluations));
        check(short_input === 1'b0 && half === 1'b0 && cmp_en === 1'b0,
              {label, ": SHORT, HALF and CMP_EN low at CAL_DONE"});
    endtask

    task automatic planted(input real position);
        string label;
        real lsb;
        real offset;
        real residual;
        real residual_in_mv;
        int expected;
        int other;
        logic [5:0] held;

        lsb = dut.model.trim_lsb_v;
        offset = null_offset - lsb * (position - dut.model.trim_center);
        label = $sformatf("%s, p %.2f", group_label, position);

        if (position < -0.5) expected = 0;
        else if (position > 63.5) expected = 63;
        else expected = $rtoi($floor(position + 0.5));
        other = expected;
        if (position >= -0.5 && position <= 63.5 && magnitude(position - $floor(position) - 0.5) < TIE_LSB)
            other = $rtoi($floor(position));

        rst_n = 1'b0;
        dut.model.override("offset1_v", offset);
        #(2.0 * PERIOD_NS);
        calibrate(label);
        repeat (SETTLE_CLOCKS) @(negedge clk);

        residual = (vout + dut.model.comp_offset_v) / (slope * lsb);
        residual_in_mv = 1e3 * vout / (slope * (1.0 - dut.model.tap1[7]));
        $display("case %-34s offset %8.3f mV  TRIM %2d  expected %2d  residual %6.3f LSB, %7.4f mV at the input",
                 label, offset * 1e3, trim, expected, residual, residual_in_mv);
        check(trim === expected[5:0] || trim === other[5:0],
              $sformatf("%s: TRIM %0d, expected %0d", label, trim, expected));
        if (position < -0.5)
            check(residual < -0.5, $sformatf("%s: below the range, residual %.3f LSB", label, residual));
        else if (position > 63.5)
            check(residual > 0.5, $sformatf("%s: above the range, residual %.3f LSB", label, residual));
        else
            check(magnitude(residual) <= 0.5 + TIE_LSB,
                  $sformatf("%s: residual %.3f LSB, within half a step", label, residual));

        held = trim;
        repeat (HOLD_CLOCKS) @(negedge clk);
        check(trim === held && cal_done === 1'b1 && cmp_en === 1'b0 && short_input === 1'b0 && half === 1'b0,
              {label, ": trim held after CAL_DONE"});
    endtask

    // Parameter groups
    real levels [10] = '{0, 1, 7, 16, 30, 31, 32, 47, 62, 63};
    real fractions [3] = '{0.05, 0.5, 0.95};
    real ends [5] = '{FAR_BELOW, -0.7, -0.45, 63.7, FAR_ABOVE};
    real spread [6] = '{0.05, 31.05, 31.5, 31.95, 62.95, 63.45};

    task automatic group(input string label, input real lsb, input real comp_offset, input real comp_delay,
                         input bit full);
        group_label = label;
        dut.model.override("trim_lsb_v", lsb);
        dut.model.override("comp_offset_v", comp_offset);
        dut.model.override("comp_delay_ns", comp_delay);
        measure_null();
        if (full) begin
            foreach (levels[i])
                foreach (fractions[j]) planted(levels[i] + fractions[j]);
        end else begin
            foreach (spread[i]) planted(spread[i]);
        end
        foreach (ends[i]) planted(ends[i]);
    endtask

    // Reset during a calibration, then a fresh one at another offset
    typedef enum {AT_NEGEDGE, AT_POSEDGE, AFTER_POSEDGE, AT_CAL_DONE} moment_t;

    task automatic reset_during(input string label, input int clocks, input moment_t moment, input real first,
                                input real second);
        logic [5:0] trim_then;
        logic done_then;
        rst_n = 1'b0;
        dut.model.override("offset1_v", null_offset - dut.model.trim_lsb_v * (first - dut.model.trim_center));
        #(2.0 * PERIOD_NS);
        @(negedge clk) rst_n = 1'b1;
        case (moment)
            AT_NEGEDGE: repeat (clocks) @(negedge clk);
            AT_POSEDGE: begin
                repeat (clocks - 1) @(negedge clk);
                @(posedge clk);
            end
            AFTER_POSEDGE: begin
                repeat (clocks - 1) @(negedge clk);
                @(posedge clk);
                #0.5;
            end
            AT_CAL_DONE: @(posedge cal_done);
        endcase
        trim_then = trim;
        done_then = cal_done;
        rst_n = 1'b0;
        #(PERIOD_NS / 5.0);
        $display("reset %-30s at %0.1f ns, TRIM was %0d, CAL_DONE %b", label, $realtime, trim_then, done_then);
        check_reset_values({"reset ", label});
        group_label = {"restart after reset ", label};
        planted(second);
    endtask

    // Reset test: a second controller whose inputs are all unknown before reset
    logic       probe_clk = 1'bx;
    logic       probe_rst_n = 1'bx;
    logic [3:0] probe_gain = 4'bx;
    logic       probe_comp = 1'bx;
    logic [7:0] probe_sel1;
    logic [7:0] probe_sel2;
    logic [6:0] probe_cc1;
    logic [6:0] probe_cc2;
    logic [5:0] probe_trim;
    logic       probe_half;
    logic       probe_short;
    logic       probe_cmp_en;
    logic       probe_cal_done;

    tramp_ctrl probe (
        .CLK      (probe_clk),
        .RST_N    (probe_rst_n),
        .GAIN     (probe_gain),
        .COMP     (probe_comp),
        .SEL1     (probe_sel1),
        .SEL2     (probe_sel2),
        .CC1      (probe_cc1),
        .CC2      (probe_cc2),
        .TRIM     (probe_trim),
        .HALF     (probe_half),
        .SHORT    (probe_short),
        .CMP_EN   (probe_cmp_en),
        .CAL_DONE (probe_cal_done)
    );

    function automatic int unknown_bits();
        logic [39:0] outputs;
        int count;
        outputs = {probe_sel1, probe_sel2, probe_cc1, probe_cc2, probe_trim, probe_half, probe_short, probe_cmp_en,
                   probe_cal_done};
        count = 0;
        for (int i = 0; i < 40; i++) if (outputs[i] === 1'bx || outputs[i] === 1'bz) count++;
        return count;
    endfunction

    int reset_unknowns = -1;
    bit reset_test_done = 0;

    initial begin
        int before_reset;
        int stopped;
        int running;
        #(PERIOD_NS);
        before_reset = unknown_bits();
        probe_rst_n = 1'b0;
        #(PERIOD_NS);
        stopped = unknown_bits();
        probe_clk = 1'b0;
        repeat (16) #(PERIOD_NS / 2.0) probe_clk = ~probe_clk;
        running = unknown_bits();
        $display("reset test: %0d of 40 output bits unknown before reset, %0d after reset without a clock, %0d with the clock running",
                 before_reset, stopped, running);
        reset_unknowns = stopped + running;
        reset_test_done = 1;
    end

    // Sequence
    int select_faults;

    initial begin
        real lsb_base;
        real offset1_base;
        real comp_offset_base;
        real comp_delay_base;

        rst_n = 1'b0;
        #(PERIOD_NS);
        select_faults = dut.model.select_faults;
        lsb_base = dut.model.trim_lsb_v;
        offset1_base = dut.model.offset1_v;
        comp_offset_base = dut.model.comp_offset_v;
        comp_delay_base = dut.model.comp_delay_ns;

        $display("base parameters: trim LSB %.4f mV, core 1 offset %.4f mV, trim sign %0.0f, comparator offset %.1f mV, delay %.0f ns",
                 lsb_base * 1e3, offset1_base * 1e3, dut.model.trim_sign, comp_offset_base * 1e3, comp_delay_base);
        $display("range: trim LSB %.2f to %.2f mV at core 1's input, corners %.3f mV (%s) to %.3f mV (%s)",
                 LSB_LOW_V * 1e3, LSB_HIGH_V * 1e3, CORNER_LSB_MIN_MV, CORNER_LSB_MIN_AT, CORNER_LSB_MAX_MV,
                 CORNER_LSB_MAX_AT);
        $display("range: core 1 offset %.2f to %+.2f LSB about mid-scale, %.1f times the trim range each way, %.1f to %+.1f mV at the smallest LSB and %.1f to %+.1f mV at the largest, corners within %.4f mV (%s)",
                 FAR_BELOW - dut.model.trim_center, FAR_ABOVE - dut.model.trim_center, (FAR_ABOVE - dut.model.trim_center) / dut.model.trim_center,
                 (FAR_BELOW - dut.model.trim_center) * LSB_LOW_V * 1e3, (FAR_ABOVE - dut.model.trim_center) * LSB_LOW_V * 1e3,
                 (FAR_BELOW - dut.model.trim_center) * LSB_HIGH_V * 1e3, (FAR_ABOVE - dut.model.trim_center) * LSB_HIGH_V * 1e3,
                 CORNER_OFFSET1_MAX_MV, CORNER_OFFSET1_MAX_AT);
        $display("range: comparator offset %+.0f and %+.0f mV at the output, delay up to %.0f ns, where the model bench gives 0 mV (no mismatch) and at most 3.6 ns (ss_cold)",
                 -COMP_OFFSET_V * 1e3, COMP_OFFSET_V * 1e3, COMP_DELAY_SLOW_NS);
        $display("range: trim sign +1 only, as at every corner, since the controller's polarity is fixed by the DAC's wiring");

        check(dut.model.trim_sign == 1.0, "base parameters: trim sign +1, the polarity the controller is built for");
        check(lsb_base > LSB_LOW_V && lsb_base < LSB_HIGH_V, "base parameters: trim LSB inside the driven range");
        check(CORNER_LSB_MIN_MV * 1e-3 > LSB_LOW_V && CORNER_LSB_MAX_MV * 1e-3 < LSB_HIGH_V,
              "corner trim LSBs inside the driven range");

        // Reset values before any clock edge of the first calibration
        check_reset_values("first reset");

        // Calibration over the ranges
        group("tt", lsb_base, comp_offset_base, comp_delay_base, 1);
        group("small LSB", LSB_LOW_V, comp_offset_base, comp_delay_base, 0);
        group("large LSB", LSB_HIGH_V, comp_offset_base, comp_delay_base, 0);
        group("tt, comparator +20 mV", lsb_base, COMP_OFFSET_V, comp_delay_base, 0);
        group("tt, comparator -20 mV", lsb_base, -COMP_OFFSET_V, comp_delay_base, 0);
        group("small LSB, comparator +20 mV", LSB_LOW_V, COMP_OFFSET_V, comp_delay_base, 0);
        group("small LSB, comparator -20 mV", LSB_LOW_V, -COMP_OFFSET_V, comp_delay_base, 0);
        group("large LSB, comparator +20 mV", LSB_HIGH_V, COMP_OFFSET_V, comp_delay_base, 0);
        group("large LSB, comparator -20 mV", LSB_HIGH_V, -COMP_OFFSET_V, comp_delay_base, 0);
        group("tt, slow comparator", lsb_base, comp_offset_base, COMP_DELAY_SLOW_NS, 0);

        // Reset at points of the search, restarting at another offset
        group_label = "tt";
        dut.model.override("trim_lsb_v", lsb_base);
        dut.model.override("comp_offset_v", comp_offset_base);
        dut.model.override("comp_delay_ns", comp_delay_base);
        measure_null();
        reset_during("while waiting", 3, AT_NEGEDGE, 20.3, 40.05);
        reset_during("on the first trial edge", 8, AT_POSEDGE, 45.2, 12.95);
        reset_during("with bit 5 on trial", 10, AT_NEGEDGE, 50.6, 7.3);
        reset_during("with CMP_EN high", 11, AT_NEGEDGE, 3.4, 58.8);
        reset_during("during the decision of bit 5", 12, AFTER_POSEDGE, 60.1, 2.2);
        reset_during("on the edge reading bit 5", 13, AT_POSEDGE, 33.3, 29.7);
        reset_during("in the middle of bit 3", 25, AT_NEGEDGE, 9.9, 52.4);
        reset_during("with bit 0 on trial", 37, AT_NEGEDGE, 27.6, 35.1);
        reset_during("on the edge of CAL_DONE", 38, AT_POSEDGE, 41.4, 18.6);
        reset_during("as CAL_DONE rises", 0, AT_CAL_DONE, 14.8, 49.5);
        reset_during("two clocks after CAL_DONE", 40, AT_NEGEDGE, 55.5, 31.0);

        // Gain decode after CAL_DONE
        for (int c = 0; c < 16; c++) begin
            @(negedge clk) gain = c[3:0];
            @(negedge clk);
            check(decodes((c == 15) ? 14 : c),
                  $sformatf("GAIN %0d: SEL1 %b SEL2 %b CC1 %b CC2 %b", c, sel1, sel2, cc1, cc2));
        end
        check(dut.model.select_faults == select_faults, "the model saw one-hot tap selects after the first reset");

        wait (reset_test_done);
        $display("summary: %0d checks, %0d failed, %0d reset unknowns", checks, failures, reset_unknowns);
        $finish;
    end

    initial begin
        #(WATCHDOG_NS);
        $fatal(1, "the bench did not finish in %.0f ns of simulated time", WATCHDOG_NS);
    end

endmodule
