// Controller bench: tramp_ctrl calibrating the I and Q channels' real-number models, and the reset test
`timescale 1ns / 1ps

module logic_tb;

    localparam real PERIOD_NS = 250.0;
    localparam real STEP_NS = 5.0;
    localparam real SETTLE_NS = 600.0;
    localparam int CAL_CLOCKS = 38;
    localparam int SETTLE_CLOCKS = 2;
    localparam int HOLD_CLOCKS = 4;
    localparam int FAST_CLOCKS = 8;
    localparam real TIE_LSB = 0.02;
    localparam real WATCHDOG_NS = 2.0e7;

    // Extremes of the model bench's figures over the five corners, at core 1's input
    localparam real CORNER_LSB_MIN_MV = 0.398;
    localparam string CORNER_LSB_MIN_AT = "ff_cold";
    localparam real CORNER_LSB_MAX_MV = 0.542;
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
    localparam real MIRROR = 63.0;

    // Controller and amplifier
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [3:0] gain = 4'd14;
    logic       dcoc_en = 1'b0;
    real        vin = 0.0;
    real        vin_q = 0.0;
    real        vout;
    real        vout_q;
    real        vmid;
    real        vmid_q;
    logic       comp;
    logic       comp_q;
    logic [7:0] sel1;
    logic [7:0] sel2;
    logic [6:0] cc1;
    logic [6:0] cc2;
    logic [5:0] trim;
    logic [5:0] trim_q;
    logic       half;
    logic       short_input;
    logic       cmp_en;
    logic       cal_done;
    logic       dcoc_fast;

    tramp_system_iq #(.STEP_NS(STEP_NS)) dut (.*);

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // Comparator decisions, counted as the cell takes its enable
    logic enable_seen = 1'b0;
    int evaluations = 0;
    always @(clk or cmp_en) if (clk === 1'b0) enable_seen = cmp_en;
    always @(posedge clk) if (enable_seen === 1'b1) evaluations++;

    // Offset servos
    //
    // All four servo currents (two stages of each channel) must be exactly zero while SHORT is
    // high or DCOC_EN is low. They are sampled half a model step after each step, and a change of
    // either line is given one step to reach the models.
    int hold_samples = 0;
    int hold_breaks = 0;
    bit hold_before = 1'b1;

    function automatic bit servos_zero();
        return dut.model.servo1 == 0.0 && dut.model.servo2 == 0.0 && dut.model_q.servo1 == 0.0
               && dut.model_q.servo2 == 0.0;
    endfunction

    function automatic bit servos_running();
        return dut.model.servo1 != 0.0 && dut.model.servo2 != 0.0 && dut.model_q.servo1 != 0.0
               && dut.model_q.servo2 != 0.0;
    endfunction

    initial begin
        bit hold;
        #(STEP_NS / 2.0);
        forever begin
            hold = (short_input !== 1'b0 || dcoc_en !== 1'b1);
            if (hold && hold_before) begin
                hold_samples++;
                if (!servos_zero()) hold_breaks++;
            end
            hold_before = hold;
            #(STEP_NS);
        end
    end

    // Fast settling window, timed by its edges and by the edges of CAL_DONE and the applied code
    realtime fast_rose_at = -1.0;
    realtime fast_fell_at = -1.0;
    realtime cal_done_rose_at = -1.0;
    realtime code_moved_at = -1.0;
    int fast_rises = 0;
    int fast_before_done = 0;

    always @(posedge dcoc_fast) begin
        fast_rose_at = $realtime;
        fast_rises++;
    end
    always @(negedge dcoc_fast) fast_fell_at = $realtime;
    always @(posedge cal_done) cal_done_rose_at = $realtime;
    always @(sel1 or sel2 or cc1 or cc2) code_moved_at = $realtime;
    always @(negedge clk) if (cal_done !== 1'b1 && dcoc_fast !== 1'b0) fast_before_done++;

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
        check(trim_q === 6'd32, {label, ": TRIM_Q 32 in reset"});
        check(dcoc_fast === 1'b0, {label, ": DCOC_FAST low in reset"});
    endtask

    function automatic bit same_time(input realtime a, input realtime b);
        return magnitude(a - b) < 1e-3;
    endfunction

    // Waits for the window to close, then checks that it was one pulse since rises_before, from
    // the edge first_at to FAST_CLOCKS clocks after the edge last_at
    task automatic close_window(input string label, input realtime first_at, input realtime last_at,
                                input int rises_before);
        int waited;
        waited = 0;
        while ($realtime < last_at) @(negedge clk);
        while (dcoc_fast !== 1'b0 && waited < 3 * FAST_CLOCKS) begin
            @(negedge clk);
            waited++;
        end
        check(dcoc_fast === 1'b0 && fast_rises == rises_before + 1 && same_time(fast_rose_at, first_at)
              && same_time(fast_fell_at, last_at + FAST_CLOCKS * PERIOD_NS),
              $sformatf("%s: DCOC_FAST high from %.1f to %.1f ns in %0d pulses, expected %.1f to %.1f ns in one",
                        label, fast_rose_at, fast_fell_at, fast_rises - rises_before, first_at,
                        last_at + FAST_CLOCKS * PERIOD_NS));
    endtask

    // Channel access, I when q is 0 and Q when it is 1
    function automatic string channel(input bit q);
        return q ? "Q" : "I";
    endfunction

    function automatic logic [5:0] trim_of(input bit q);
        return q ? trim_q : trim;
    endfunction

    function automatic real output_of(input bit q);
        return q ? vout_q : vout;
    endfunction

    function automatic real comparator_offset(input bit q);
        return q ? dut.model_q.comp_offset_v : dut.model.comp_offset_v;
    endfunction

    task automatic set_parameter(input bit q, input string key, input real value);
        if (q) dut.model_q.override(key, value);
        else dut.model.override(key, value);
    endtask

    // Planted offsets
    //
    // A position p puts the trim level that nulls the comparator's input at p LSB on the code
    // axis, so the nearest code is round(p). Each model's own output gives its slope and null
    // before each group, with the controller held in reset (TRIM and TRIM_Q 32, HALF high). The
    // two models read the same parameter file, so they share the trim LSB, centre and half step.
    real slope [2];
    real null_offset [2];
    string group_label;

    task automatic measure_null();
        real lsb;
        real first [2];
        real second [2];
        lsb = dut.model.trim_lsb_v;
        rst_n = 1'b0;
        for (int q = 0; q < 2; q++) set_parameter(q, "offset1_v", 0.0);
        #(SETTLE_NS);
        for (int q = 0; q < 2; q++) first[q] = output_of(q) + comparator_offset(q);
        for (int q = 0; q < 2; q++) set_parameter(q, "offset1_v", -lsb);
        #(SETTLE_NS);
        for (int q = 0; q < 2; q++) second[q] = output_of(q) + comparator_offset(q);
        for (int q = 0; q < 2; q++) begin
            slope[q] = (second[q] - first[q]) / lsb;
            null_offset[q] = (32.0 - dut.model.trim_center + dut.model.trim_half_lsb) * lsb + first[q] / slope[q];
            $display("group %s, %s: trim LSB %.4f mV, comparator offset %.1f mV, delay %.0f ns, null at %.4f mV, %.1f mV at the output per LSB",
                     group_label, channel(q), lsb * 1e3, comparator_offset(q) * 1e3, dut.model.comp_delay_ns,
                     null_offset[q] * 1e3, slope[q] * lsb * 1e3);
            check(slope[q] * lsb > 1e-3,
                  $sformatf("%s, %s: the output falls by more than 1 mV per trim step", group_label, channel(q)));
        end
    endtask

    function automatic real offset_at(input bit q, input real position);
        return null_offset[q] - dut.model.trim_lsb_v * (position - dut.model.trim_center);
    endfunction

    int calibration_rises;

    // One calibration from reset release; GAIN changes on every clock until CAL_DONE
    task automatic calibrate(input string label);
        int clocks;
        int enables;
        int ignored;
        int samples_before;
        int breaks_before;
        clocks = 0;
        enables = 0;
        ignored = 0;
        @(negedge clk);
        samples_before = hold_samples;
        breaks_before = hold_breaks;
        evaluations = 0;
        calibration_rises = fast_rises;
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
        check(fast_before_done == 0,
              $sformatf("%s: DCOC_FAST low from reset to CAL_DONE (%0d clocks high)", label, fast_before_done));
        check(dcoc_fast === 1'b1 && fast_rises == calibration_rises + 1 && same_time(fast_rose_at, cal_done_rose_at),
              {label, ": DCOC_FAST rises with CAL_DONE"});
        check(hold_breaks == breaks_before && hold_samples > samples_before + CAL_CLOCKS,
              $sformatf("%s: servos at zero through the calibration (%0d of %0d samples off zero)", label,
                        hold_breaks - breaks_before, hold_samples - samples_before));
        fast_before_done = 0;
    endtask

    // One channel's code and residual after a calibration; a position within TIE_LSB of a half
    // step accepts either neighbour
    task automatic judge(input bit q, input string label, input real position);
        string name;
        real lsb;
        real residual;
        real residual_in_mv;
        int expected;
        int other;
        logic [5:0] code;

        name = q ? "TRIM_Q" : "TRIM";
        lsb = dut.model.trim_lsb_v;
        code = trim_of(q);

        if (position < -0.5) expected = 0;
        else if (position > 63.5) expected = 63;
        else expected = $rtoi($floor(position + 0.5));
        other = expected;
        if (position >= -0.5 && position <= 63.5 && magnitude(position - $floor(position) - 0.5) < TIE_LSB)
            other = $rtoi($floor(position));

        residual = (output_of(q) + comparator_offset(q)) / (slope[q] * lsb);
        residual_in_mv = 1e3 * output_of(q) / (slope[q] * (1.0 - dut.model.tap1[7]));
        $display("case %-46s %s offset %8.3f mV  code %2d  expected %2d  residual %6.3f LSB, %7.4f mV at the input",
                 label, channel(q), offset_at(q, position) * 1e3, code, expected, residual, residual_in_mv);
        check(code === expected[5:0] || code === other[5:0],
              $sformatf("%s: %s %0d, expected %0d", label, name, code, expected));
        if (position < -0.5)
            check(residual < -0.5,
                  $sformatf("%s: %s below the range, residual %.3f LSB", label, channel(q), residual));
        else if (position > 63.5)
            check(residual > 0.5,
                  $sformatf("%s: %s above the range, residual %.3f LSB", label, channel(q), residual));
        else
            check(magnitude(residual) <= 0.5 + TIE_LSB,
                  $sformatf("%s: %s residual %.3f LSB, within half a step", label, channel(q), residual));
    endtask

    // One calibration with each channel's offset planted at its own position
    task automatic planted_pair(input real position, input real position_q);
        string label;
        logic [5:0] held;
        logic [5:0] held_q;

        label = $sformatf("%s, I %.2f, Q %.2f", group_label, position, position_q);
        rst_n = 1'b0;
        set_parameter(0, "offset1_v", offset_at(0, position));
        set_parameter(1, "offset1_v", offset_at(1, position_q));
        #(2.0 * PERIOD_NS);
        calibrate(label);
        repeat (SETTLE_CLOCKS) @(negedge clk);

        judge(0, label, position);
        judge(1, label, position_q);

        held = trim;
        held_q = trim_q;
        repeat (HOLD_CLOCKS) @(negedge clk);
        check(trim === held && trim_q === held_q && cal_done === 1'b1 && cmp_en === 1'b0 && short_input === 1'b0
              && half === 1'b0, {label, ": TRIM and TRIM_Q held after CAL_DONE"});
        if (dcoc_en !== 1'b1) check(servos_zero(), {label, ": servos at zero after CAL_DONE with DCOC_EN low"});
        close_window({label, ", window from CAL_DONE"}, cal_done_rose_at, cal_done_rose_at, calibration_rises);
    endtask

    // In the groups the Q channel sits at the I channel's position mirrored about mid-scale, so
    // the two codes differ except near the middle.
    task automatic planted(input real position);
        planted_pair(position, MIRROR - position);
    endtask

    // Parameter groups
    real levels [10] = '{0, 1, 7, 16, 30, 31, 32, 47, 62, 63};
    real fractions [3] = '{0.05, 0.5, 0.95};
    real ends [5] = '{FAR_BELOW, -0.7, -0.45, 63.7, FAR_ABOVE};
    real spread [6] = '{0.05, 31.05, 31.5, 31.95, 62.95, 63.45};

    // The Q comparator takes the opposite of the I comparator's offset
    task automatic set_group(input real lsb, input real comp_offset, input real comp_delay);
        for (int q = 0; q < 2; q++) begin
            set_parameter(q, "trim_lsb_v", lsb);
            set_parameter(q, "comp_offset_v", q ? -comp_offset : comp_offset);
            set_parameter(q, "comp_delay_ns", comp_delay);
        end
    endtask

    task automatic group(input string label, input real lsb, input real comp_offset, input real comp_delay,
                         input bit full);
        group_label = label;
        set_group(lsb, comp_offset, comp_delay);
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
        logic [5:0] trim_q_then;
        logic done_then;
        logic fast_then;
        realtime reset_at;
        rst_n = 1'b0;
        set_parameter(0, "offset1_v", offset_at(0, first));
        set_parameter(1, "offset1_v", offset_at(1, MIRROR - first));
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
        trim_q_then = trim_q;
        done_then = cal_done;
        fast_then = dcoc_fast;
        rst_n = 1'b0;
        reset_at = $realtime;
        #(PERIOD_NS / 5.0);
        $display("reset %-30s at %0.1f ns, TRIM was %0d, TRIM_Q %0d, CAL_DONE %b, DCOC_FAST %b", label, $realtime,
                 trim_then, trim_q_then, done_then, fast_then);
        check_reset_values({"reset ", label});
        if (fast_then === 1'b1)
            check(same_time(fast_fell_at, reset_at), {"reset ", label, ": DCOC_FAST cleared as reset falls"});
        group_label = {"restart after reset ", label};
        planted(second);
    endtask

    // Each channel's code against the other channel's offset: one channel stays at its position
    // while the other moves over the range and beyond, and the first must keep its code.
    real others [7] = '{FAR_BELOW, -0.45, 12.95, 31.05, 50.5, 63.45, FAR_ABOVE};

    task automatic one_held(input bit q, input real position);
        logic [5:0] first_code;
        real first_other;
        foreach (others[i]) begin
            if (q) planted_pair(others[i], position);
            else planted_pair(position, others[i]);
            if (i == 0) begin
                first_code = trim_of(q);
                first_other = others[i];
            end else begin
                check(trim_of(q) === first_code,
                      $sformatf("%s, %s at %.2f: code %0d with the other channel at %.2f, %0d with it at %.2f",
                                group_label, channel(q), position, first_code, first_other, trim_of(q), others[i]));
            end
        end
    endtask

    // Fast settling after GAIN changes
    //
    // GAIN is set on a falling edge, so a change of the applied code opens the window on the next
    // rising edge, together with the new selects.
    task automatic gain_step(input int to, input bit accepted);
        string label;
        int rises_before;
        realtime edge_at;
        label = $sformatf("GAIN %0d to %0d", gain, to);
        rises_before = fast_rises;
        @(negedge clk) gain = to[3:0];
        edge_at = $realtime + PERIOD_NS / 2.0;
        if (accepted) begin
            close_window(label, edge_at, edge_at, rises_before);
            check(same_time(code_moved_at, edge_at), {label, ": DCOC_FAST rises with the new code"});
        end else begin
            repeat (FAST_CLOCKS + 2) @(negedge clk);
            check(dcoc_fast === 1'b0 && fast_rises == rises_before, {label, ": no window without a code change"});
        end
    endtask

    // A second step some clocks into the window of a first one
    task automatic step_in_window(input int first, input int second, input int clocks, input bit accepted);
        string label;
        int rises_before;
        realtime first_at;
        realtime second_at;
        label = $sformatf("GAIN %0d to %0d, then to %0d %0d clocks later", gain, first, second, clocks);
        rises_before = fast_rises;
        @(negedge clk) gain = first[3:0];
        first_at = $realtime + PERIOD_NS / 2.0;
        repeat (clocks) @(negedge clk);
        gain = second[3:0];
        second_at = $realtime + PERIOD_NS / 2.0;
        if (clocks <= FAST_CLOCKS) begin
            close_window(label, first_at, accepted ? second_at : first_at, rises_before);
        end else begin
            close_window(label, second_at, second_at, rises_before + 1);
            check(fast_rises == rises_before + 2, {label, ": two windows"});
        end
    endtask

    task automatic fast_after_gain();
        string label;
        int rises_before;
        realtime reset_at;

        // Let the decode test's last window close
        repeat (FAST_CLOCKS + 2) @(negedge clk);
        check(dcoc_fast === 1'b0 && cal_done === 1'b1, "DCOC_FAST low after the decode test's last window");

        // Accepted steps and steps that leave the applied code alone
        gain_step(14, 0);
        gain_step(3, 1);
        gain_step(3, 0);
        gain_step(14, 1);
        gain_step(15, 0);
        gain_step(14, 0);
        gain_step(15, 0);
        gain_step(0, 1);
        gain_step(7, 1);
        gain_step(8, 1);
        gain_step(15, 1);
        gain_step(13, 1);

        // Steps inside a window
        step_in_window(2, 9, 1, 1);
        step_in_window(11, 4, 4, 1);
        step_in_window(6, 12, FAST_CLOCKS - 1, 1);
        step_in_window(1, 10, FAST_CLOCKS, 1);
        step_in_window(5, 0, FAST_CLOCKS + 1, 1);
        step_in_window(14, 15, 3, 0);
        step_in_window(13, 13, 2, 0);

        // Reset between clock edges inside a window, then a calibration with DCOC_FAST low until CAL_DONE
        rises_before = fast_rises;
        label = $sformatf("GAIN %0d to 6, reset 3 clocks later", gain);
        @(negedge clk) gain = 4'd6;
        repeat (3) @(negedge clk);
        #(PERIOD_NS / 5.0);
        check(dcoc_fast === 1'b1 && fast_rises == rises_before + 1, {label, ": DCOC_FAST high before the reset"});
        rst_n = 1'b0;
        reset_at = $realtime;
        #(1.0);
        check(dcoc_fast === 1'b0 && same_time(fast_fell_at, reset_at), {label, ": DCOC_FAST cleared at once"});
        check_reset_values("reset inside a GAIN window");
        group_label = "restart after reset inside a GAIN window";
        planted(26.4);

        // GAIN away from 14 at CAL_DONE: the window opens with CAL_DONE and restarts one clock
        // later with the first decoded code
        rst_n = 1'b0;
        gain = 4'd3;
        #(2.0 * PERIOD_NS);
        @(negedge clk) rst_n = 1'b1;
        rises_before = fast_rises;
        @(posedge cal_done);
        @(negedge clk);
        check(fast_before_done == 0, "GAIN 3 through calibration: DCOC_FAST low until CAL_DONE");
        fast_before_done = 0;
        close_window("GAIN 3 through calibration", cal_done_rose_at, cal_done_rose_at + PERIOD_NS, rises_before);
        check(decodes(3) && same_time(code_moved_at, cal_done_rose_at + PERIOD_NS),
              "GAIN 3 through calibration: code 3 one clock after CAL_DONE");
    endtask

    // A calibration with DCOC_EN high from reset must find the codes that it finds with DCOC_EN
    // low, with the servos held through it. After CAL_DONE all four servos run and pull both
    // outputs' offsets down, DCOC_EN low stops them at once, and a reset holds them again.
    localparam int SERVO_CLOCKS = 40;
    localparam real SERVO_FALL = 0.5;

    task automatic servo_case(input real position);
        string label;
        logic [5:0] held;
        logic [5:0] held_q;
        real start [2];
        real settled [2];

        group_label = "tt, servos off";
        dcoc_en = 1'b0;
        planted(position);
        held = trim;
        held_q = trim_q;

        label = $sformatf("tt, servos on, I %.2f, Q %.2f", position, MIRROR - position);
        rst_n = 1'b0;
        dcoc_en = 1'b1;
        #(2.0 * PERIOD_NS);
        calibrate(label);
        for (int q = 0; q < 2; q++) start[q] = output_of(q);
        check(trim === held && trim_q === held_q,
              $sformatf("%s: TRIM %0d and TRIM_Q %0d, as with the servos off (%0d, %0d)", label, trim, trim_q,
                        held, held_q));
        @(negedge clk);
        check(servos_running(), {label, ": all four servos run after CAL_DONE"});
        repeat (SERVO_CLOCKS) @(negedge clk);
        for (int q = 0; q < 2; q++) begin
            settled[q] = output_of(q);
            $display("servo %-40s %s output %8.3f mV at CAL_DONE, %8.3f mV %0d clocks later", label, channel(q),
                     start[q] * 1e3, settled[q] * 1e3, SERVO_CLOCKS);
            check(magnitude(start[q]) > 1e-3 && magnitude(settled[q]) < SERVO_FALL * magnitude(start[q]),
                  $sformatf("%s: %s output offset from %.3f to %.3f mV", label, channel(q), start[q] * 1e3,
                            settled[q] * 1e3));
        end

        dcoc_en = 1'b0;
        #(2.0 * STEP_NS);
        check(servos_zero(), {label, ": servos at zero a step after DCOC_EN falls"});
        dcoc_en = 1'b1;
        repeat (2) @(negedge clk);
        check(servos_running(), {label, ": servos run again with DCOC_EN high"});
        rst_n = 1'b0;
        #(2.0 * STEP_NS);
        check(servos_zero() && short_input === 1'b1, {label, ": servos at zero a step after reset raises SHORT"});
        dcoc_en = 1'b0;
    endtask

    // Reset test: a second controller whose inputs are all unknown before reset
    logic       probe_clk = 1'bx;
    logic       probe_rst_n = 1'bx;
    logic [3:0] probe_gain = 4'bx;
    logic       probe_comp = 1'bx;
    logic       probe_comp_q = 1'bx;
    logic [7:0] probe_sel1;
    logic [7:0] probe_sel2;
    logic [6:0] probe_cc1;
    logic [6:0] probe_cc2;
    logic [5:0] probe_trim;
    logic [5:0] probe_trim_q;
    logic       probe_half;
    logic       probe_short;
    logic       probe_cmp_en;
    logic       probe_cal_done;
    logic       probe_dcoc_fast;

    tramp_ctrl probe (
        .CLK       (probe_clk),
        .RST_N     (probe_rst_n),
        .GAIN      (probe_gain),
        .COMP      (probe_comp),
        .COMP_Q    (probe_comp_q),
        .SEL1      (probe_sel1),
        .SEL2      (probe_sel2),
        .CC1       (probe_cc1),
        .CC2       (probe_cc2),
        .TRIM      (probe_trim),
        .TRIM_Q    (probe_trim_q),
        .HALF      (probe_half),
        .SHORT     (probe_short),
        .CMP_EN    (probe_cmp_en),
        .CAL_DONE  (probe_cal_done),
        .DCOC_FAST (probe_dcoc_fast)
    );

    function automatic int unknown_bits();
        logic [46:0] outputs;
        int count;
        outputs = {probe_sel1, probe_sel2, probe_cc1, probe_cc2, probe_trim, probe_trim_q, probe_half, probe_short,
                   probe_cmp_en, probe_cal_done, probe_dcoc_fast};
        count = 0;
        for (int i = 0; i < $bits(outputs); i++) if (outputs[i] === 1'bx || outputs[i] === 1'bz) count++;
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
        $display("reset test: %0d of 47 output bits unknown before reset, %0d after reset without a clock, %0d with the clock running",
                 before_reset, stopped, running);
        reset_unknowns = stopped + running;
        reset_test_done = 1;
    end

    // Sequence
    int select_faults;
    int select_faults_q;

    initial begin
        real lsb_base;
        real offset1_base;
        real comp_offset_base;
        real comp_delay_base;

        rst_n = 1'b0;
        #(PERIOD_NS);
        select_faults = dut.model.select_faults;
        select_faults_q = dut.model_q.select_faults;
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
        check(dut.model_q.trim_sign == dut.model.trim_sign && dut.model_q.trim_lsb_v == lsb_base
              && dut.model_q.trim_center == dut.model.trim_center && dut.model_q.trim_half_lsb == dut.model.trim_half_lsb
              && dut.model_q.offset1_v == offset1_base && dut.model_q.comp_offset_v == comp_offset_base
              && dut.model_q.comp_delay_ns == comp_delay_base, "base parameters: the Q model read the same file");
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

        // Channels apart, one beyond the range while the other is inside it
        group_label = "tt, channels apart";
        set_group(lsb_base, comp_offset_base, comp_delay_base);
        measure_null();
        planted_pair(FAR_BELOW, 20.3);
        planted_pair(FAR_ABOVE, 44.6);
        planted_pair(17.7, FAR_BELOW);
        planted_pair(40.2, FAR_ABOVE);
        planted_pair(-0.7, 0.05);
        planted_pair(63.45, 63.7);
        planted_pair(0.05, 0.95);
        planted_pair(62.95, 1.05);
        one_held(0, 23.3);
        one_held(1, 41.7);
        group_label = "large LSB, comparator +20 mV, channels apart";
        set_group(LSB_HIGH_V, COMP_OFFSET_V, comp_delay_base);
        measure_null();
        one_held(0, 9.2);
        one_held(1, 54.8);

        // Reset at points of the search, restarting at another offset
        group_label = "tt";
        set_group(lsb_base, comp_offset_base, comp_delay_base);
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
        fast_after_gain();

        // Offset servos with DCOC_EN high, at positions about 0.4 LSB off a level
        group_label = "tt";
        set_group(lsb_base, comp_offset_base, comp_delay_base);
        measure_null();
        servo_case(12.4);
        servo_case(40.65);
        servo_case(27.35);
        check(hold_breaks == 0 && hold_samples > 0,
              $sformatf("servos at zero whenever SHORT was high or DCOC_EN low (%0d of %0d samples off zero)",
                        hold_breaks, hold_samples));

        check(dut.model.select_faults == select_faults && dut.model_q.select_faults == select_faults_q,
              "both models saw one-hot tap selects after the first reset");

        wait (reset_test_done);
        $display("summary: %0d checks, %0d failed, %0d reset unknowns", checks, failures, reset_unknowns);
        $finish;
    end

    initial begin
        #(WATCHDOG_NS);
        $fatal(1, "the bench did not finish in %.0f ns of simulated time", WATCHDOG_NS);
    end

endmodule
