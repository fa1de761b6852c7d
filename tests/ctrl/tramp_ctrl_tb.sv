// Self-checking testbench of tramp_ctrl
`timescale 1ns / 1ps

module tramp_ctrl_tb;

    localparam real PERIOD = 250.0;
    localparam int CAL_CLOCKS = 38;
    localparam real COMP_DELAY = 20.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [3:0] gain = 4'd0;
    logic       comp = 1'b0;
    logic [7:0] sel1;
    logic [7:0] sel2;
    logic [6:0] cc1;
    logic [6:0] cc2;
    logic [5:0] trim;
    logic       half;
    logic       short_input;
    logic       cmp_en;
    logic       cal_done;

    int passed = 0;
    int failed = 0;

    tramp_ctrl dut (
        .CLK      (clk),
        .RST_N    (rst_n),
        .GAIN     (gain),
        .COMP     (comp),
        .SEL1     (sel1),
        .SEL2     (sel2),
        .CC1      (cc1),
        .CC2      (cc2),
        .TRIM     (trim),
        .HALF     (half),
        .SHORT    (short_input),
        .CMP_EN   (cmp_en),
        .CAL_DONE (cal_done)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    // Behavioural comparator and amplifier
    //
    // With TRIM = T the differential trim current is (2T - 63) Iu, less Iu/2
    // with HALF high and plus Iu/2 with HALF low, and one input-referred LSB is
    // 2 Iu. The amplifier output is then proportional to
    //   Vos - LSB (T - 31.5 + 0.25 - 0.5 HALF)
    // and we fix its constant at zero and work in LSB. The comparator copies
    // CMP_EN while CLK is low and evaluates on the rising edge, like the cell.
    real offset_lsb = 0.0;
    logic enable_latched = 1'b0;
    int evaluations = 0;

    function automatic real trim_lsb(input logic [5:0] code, input logic half_on);
        return $itor(code) - 31.5 + 0.25 - 0.5 * (half_on ? 1.0 : 0.0);
    endfunction

    always @(clk or cmp_en) if (!clk) enable_latched = cmp_en;

    always @(posedge clk) begin
        if (enable_latched) begin
            real output_level;
            output_level = offset_lsb - trim_lsb(trim, half);
            evaluations++;
            #(COMP_DELAY) comp <= (output_level > 0.0);
        end
    end

    // Checks
    task automatic check(input bit condition, input string label);
        if (condition) passed++;
        else begin
            failed++;
            $display("FAIL %s (t = %0t)", label, $time);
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

    task automatic check_code(input int c, input string label);
        int k1;
        int k2;
        k1 = (c > 7) ? 7 : c;
        k2 = c - k1;
        check(sel1 === onehot(k1) && sel2 === onehot(k2)
              && cc1 === thermometer(k1) && cc2 === thermometer(k2),
              $sformatf("%s: decode of code %0d (SEL1 %b SEL2 %b CC1 %b CC2 %b)",
                        label, c, sel1, sel2, cc1, cc2));
    endtask

    task automatic check_reset_values(input string label);
        check((^{sel1, sel2, cc1, cc2, trim, half, short_input, cmp_en, cal_done}) !== 1'bx,
              {label, ": no unknown output"});
        check(trim === 6'd32 && half === 1'b1 && short_input === 1'b1
              && cmp_en === 1'b0 && cal_done === 1'b0,
              {label, ": TRIM 32, HALF and SHORT high, CMP_EN and CAL_DONE low"});
    endtask

    // One calibration from reset release, GAIN toggled throughout
    task automatic calibrate(input real offset, output int clocks);
        int enable_clocks;
        offset_lsb = offset;
        evaluations = 0;
        enable_clocks = 0;
        clocks = 0;
        @(negedge clk) rst_n = 1'b1;
        while (!cal_done && clocks < 100) begin
            @(negedge clk);
            clocks++;
            gain = $urandom_range(15);
            if (cmp_en) enable_clocks++;
            if (!cal_done) begin
                if (!(short_input === 1'b1 && half === 1'b1)) begin
                    check(1'b0, "SHORT and HALF high during calibration");
                end
                if (!(sel1 === 8'h80 && sel2 === 8'h80 && cc1 === 7'h00 && cc2 === 7'h00)) begin
                    check(1'b0, $sformatf("GAIN %0d ignored before CAL_DONE", gain));
                end
            end
        end
        check(clocks == CAL_CLOCKS, $sformatf("calibration takes %0d clocks (%0d)", CAL_CLOCKS, clocks));
        check(enable_clocks == 6 && evaluations == 6,
              $sformatf("six one-clock comparisons (%0d enabled clocks, %0d evaluations)",
                        enable_clocks, evaluations));
        check(short_input === 1'b0 && half === 1'b0, "SHORT and HALF released at CAL_DONE");
    endtask

    // Planted offset: residual and final code
    task automatic planted(input real offset, input string label);
        int clocks;
        int expected;
        real residual;
        expected = $rtoi($ceil(offset + 31.25 - 0.5));
        if (expected < 0) expected = 0;
        if (expected > 63) expected = 63;
        rst_n = 1'b0;
        #(3 * PERIOD);
        calibrate(offset, clocks);
        residual = offset - trim_lsb(trim, half);
        $display("case %-28s offset %8.3f LSB  TRIM %2d  residual %7.3f LSB", label, offset, trim, residual);
        check(trim == expected, $sformatf("%s: TRIM %0d, expected %0d", label, trim, expected));
        if (expected > 0 && expected < 63) begin
            check(residual <= 0.5 && residual >= -0.5, $sformatf("%s: residual within half an LSB", label));
        end

        // Trim held after CAL_DONE
        repeat (20) @(negedge clk);
        check(trim == expected && cal_done && !cmp_en, $sformatf("%s: TRIM held", label));
    endtask

    int levels[6] = '{0, 10, 31, 32, 50, 63};
    real fractions[3] = '{0.05, 0.5, 0.95};

    initial begin
        int clocks;

        // Reset values before any clock edge
        #1 rst_n = 1'b0;
        #1 check_reset_values("reset before the first edge");

        // Planted offsets 0.05, 0.5 and 0.95 LSB above each level (level L sits at L - 31.25 LSB)
        foreach (levels[i]) begin
            foreach (fractions[j]) begin
                planted(levels[i] - 31.25 + fractions[j],
                        $sformatf("level %0d + %.2f", levels[i], fractions[j]));
            end
        end

        // Ends of the range
        planted(40.0, "far above the range");
        planted(-40.0, "far below the range");
        planted(-31.25 - 0.45, "just below level 0");

        // Reset in the middle of calibration
        rst_n = 1'b0;
        #(3 * PERIOD);
        offset_lsb = 20.3;
        @(negedge clk) rst_n = 1'b1;
        repeat (21) @(negedge clk);
        check(!cal_done && trim !== 6'd32, "mid-calibration state reached before reset");
        rst_n = 1'b0;
        #(PERIOD / 3.0);
        check_reset_values("reset in the middle of calibration");
        check(sel1 === 8'h80 && sel2 === 8'h80 && cc1 === 7'h00 && cc2 === 7'h00,
              "code 14 forced while in reset");
        @(negedge clk);
        calibrate(-7.7, clocks);
        $display("case %-28s offset %8.3f LSB  TRIM %2d  residual %7.3f LSB", "after mid-calibration reset",
                 offset_lsb, trim, offset_lsb - trim_lsb(trim, half));
        check(trim == 6'd24, $sformatf("restarted calibration: TRIM %0d, expected 24", trim));

        // GAIN decoded after CAL_DONE
        for (int c = 0; c < 16; c++) begin
            @(negedge clk) gain = c[3:0];
            @(negedge clk);
            check_code((c == 15) ? 14 : c, $sformatf("GAIN %0d", c));
        end
        @(negedge clk) gain = 4'd15;
        @(negedge clk);
        begin
            logic [29:0] code15;
            code15 = {sel1, sel2, cc1, cc2};
            gain = 4'd14;
            @(negedge clk);
            check(code15 === {sel1, sel2, cc1, cc2}, "GAIN 15 equals GAIN 14");
        end

        // Reset after CAL_DONE restarts
        gain = 4'd3;
        rst_n = 1'b0;
        #(PERIOD / 3.0);
        check_reset_values("reset after CAL_DONE");
        @(negedge clk);
        check(sel1 === 8'h80 && sel2 === 8'h80, "code 14 forced again after reset");

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    // Watchdog
    initial begin
        #(2000 * PERIOD * 38);
        $display("FAIL watchdog");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish;
    end

endmodule
