// Tramp real-number model
//
// Each stage is the inverting ladder amplifier around one core. With tap
// fraction f the summing node sees (1 - f) of the input and f of the output
// through the tap's Thevenin resistance and the node's capacitance, so the ideal
// gain is -(1 - f) / f, and the core's open-loop gain
// A(s) = A0 (1 + s/z) / ((1 + s/p1) (1 + s/p2)) closes the loop. A0 falls with
// the load as A0 = a0_open RL / (RL + r_out), where stage 1's load is its own
// string in parallel with stage 2's input, and p1 = gbw / A0 keeps the Miller
// gain-bandwidth. The core's output compresses as vsat tanh(u / vsat) inside the
// loop. Each stage's offset servo integrates the stage's output and feeds a
// current I into the core's X nodes, which acts as I / gm1 at the core's input.
// The trim adds its offset at core 1's input, and the comparator samples the
// output on the rising CLK edge. Parameters come from block simulations, read
// from a file of name = value lines given by +tramp_params=FILE.

`timescale 1ns / 1ps

module tramp_model #(
    parameter real STEP_NS = 1.0
) (
    input  real        VIN,
    input  logic       CLK,
    input  logic [7:0] SEL1,
    input  logic [7:0] SEL2,
    input  logic [6:0] CC1,
    input  logic [6:0] CC2,
    input  logic [5:0] TRIM,
    input  logic       HALF,
    input  logic       SHORT,
    input  logic       CMP_EN,
    input  logic       DCOC_EN,
    input  logic       DCOC_FAST,
    output real        VOUT,
    output real        VMID,
    output logic       COMP
);

    localparam real PI = 3.14159265358979;

    // Parameters. Stage 1's core follows the code (0 to 14), since its load follows stage 2's
    // tap, and stage 2's core its own bank setting (0 to 7).
    real tap1 [8];
    real tap2 [8];
    real rsum1 [8];
    real rsum2 [8];
    real csum1 [8];
    real csum2 [8];
    real a0_open, r_out_ohm, string1_ohm, string2_ohm;
    real vsat_1, vsat_2;
    real gbw1 [15];
    real zero1 [15];
    real p2_1 [15];
    real gbw2 [8];
    real zero2 [8];
    real p2_2 [8];
    real gm1_1, gm1_2;
    real dcoc_k [8];
    real dcoc_k_fast [8];
    real dcoc_g [8];
    real dcoc_g_fast [8];
    real offset1_v, offset2_v;
    real trim_lsb_v, trim_sign, trim_center, trim_half_lsb;
    real comp_offset_v, comp_delay_ns;
    real short_pass;

    string required [$];
    string found [$];
    logic [35:0] decoded = 'x;
    int select_faults = 0;
    bit loaded = 0;

    // Parameter file
    task automatic fail(input string message);
        $display("tramp_model: error: %s", message);
        $fatal(1, "tramp_model: %s", message);
    endtask

    task automatic load(input string file);
        int fd;
        string line;
        string key;
        real value;
        int count;

        fd = $fopen(file, "r");
        if (fd == 0) fail($sformatf("cannot open parameter file %s", file));

        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0) break;
            while (line.len() > 0 && (line[line.len() - 1] == "\n" || line[line.len() - 1] == "\r"))
                line = line.substr(0, line.len() - 2);
            if (line.len() == 0 || line[0] == "#") continue;
            count = $sscanf(line, "%s = %f", key, value);
            if (count != 2) fail($sformatf("%s: cannot read the line '%s'", file, line));
            if (value != value) fail($sformatf("%s: %s is not a number", file, key));
            set(key, value, file);
            found.push_back(key);
        end
        $fclose(fd);

        foreach (required[i]) begin
            bit present;
            present = 0;
            foreach (found[j]) if (found[j] == required[i]) present = 1;
            if (!present) fail($sformatf("%s: %s is missing", file, required[i]));
        end
        check_ranges(file);
        loaded = 1;
    endtask

    initial begin
        string file;
        for (int k = 0; k < 8; k++) begin
            required.push_back($sformatf("tap1_%0d", k));
            required.push_back($sformatf("tap2_%0d", k));
            required.push_back($sformatf("rsum1_%0d", k));
            required.push_back($sformatf("rsum2_%0d", k));
            required.push_back($sformatf("csum1_%0d", k));
            required.push_back($sformatf("csum2_%0d", k));
            required.push_back($sformatf("gbw2_%0d", k));
            required.push_back($sformatf("zero2_%0d", k));
            required.push_back($sformatf("p2_2_%0d", k));
            required.push_back($sformatf("dcoc_k_%0d", k));
            required.push_back($sformatf("dcoc_k_fast_%0d", k));
            required.push_back($sformatf("dcoc_g_%0d", k));
            required.push_back($sformatf("dcoc_g_fast_%0d", k));
        end
        for (int c = 0; c < 15; c++) begin
            required.push_back($sformatf("gbw1_%0d", c));
            required.push_back($sformatf("zero1_%0d", c));
            required.push_back($sformatf("p2_1_%0d", c));
        end
        required.push_back("gm1_1");
        required.push_back("gm1_2");
        required.push_back("a0_open");
        required.push_back("r_out_ohm");
        required.push_back("string1_ohm");
        required.push_back("string2_ohm");
        required.push_back("vsat_1");
        required.push_back("vsat_2");
        required.push_back("offset1_v");
        required.push_back("offset2_v");
        required.push_back("trim_lsb_v");
        required.push_back("trim_sign");
        required.push_back("trim_center");
        required.push_back("trim_half_lsb");
        required.push_back("comp_offset_v");
        required.push_back("comp_delay_ns");
        required.push_back("short_pass");

        if (!$value$plusargs("tramp_params=%s", file)) fail("no parameter file given (+tramp_params=FILE)");
        load(file);
    end

    function automatic int indexed(input string key, input string prefix, input int count = 8);
        for (int k = 0; k < count; k++)
            if (key == $sformatf("%s%0d", prefix, k)) return k;
        return -1;
    endfunction

    task automatic set(input string key, input real value, input string file);
        if (indexed(key, "tap1_") >= 0) tap1[indexed(key, "tap1_")] = value;
        else if (indexed(key, "tap2_") >= 0) tap2[indexed(key, "tap2_")] = value;
        else if (indexed(key, "rsum1_") >= 0) rsum1[indexed(key, "rsum1_")] = value;
        else if (indexed(key, "rsum2_") >= 0) rsum2[indexed(key, "rsum2_")] = value;
        else if (indexed(key, "csum1_") >= 0) csum1[indexed(key, "csum1_")] = value;
        else if (indexed(key, "csum2_") >= 0) csum2[indexed(key, "csum2_")] = value;
        else if (indexed(key, "gbw1_", 15) >= 0) gbw1[indexed(key, "gbw1_", 15)] = value;
        else if (indexed(key, "zero1_", 15) >= 0) zero1[indexed(key, "zero1_", 15)] = value;
        else if (indexed(key, "p2_1_", 15) >= 0) p2_1[indexed(key, "p2_1_", 15)] = value;
        else if (indexed(key, "gbw2_") >= 0) gbw2[indexed(key, "gbw2_")] = value;
        else if (indexed(key, "zero2_") >= 0) zero2[indexed(key, "zero2_")] = value;
        else if (indexed(key, "p2_2_") >= 0) p2_2[indexed(key, "p2_2_")] = value;
        else if (indexed(key, "dcoc_k_fast_") >= 0) dcoc_k_fast[indexed(key, "dcoc_k_fast_")] = value;
        else if (indexed(key, "dcoc_k_") >= 0) dcoc_k[indexed(key, "dcoc_k_")] = value;
        else if (indexed(key, "dcoc_g_fast_") >= 0) dcoc_g_fast[indexed(key, "dcoc_g_fast_")] = value;
        else if (indexed(key, "dcoc_g_") >= 0) dcoc_g[indexed(key, "dcoc_g_")] = value;
        else if (key == "gm1_1") gm1_1 = value;
        else if (key == "gm1_2") gm1_2 = value;
        else if (key == "a0_open") a0_open = value;
        else if (key == "r_out_ohm") r_out_ohm = value;
        else if (key == "string1_ohm") string1_ohm = value;
        else if (key == "string2_ohm") string2_ohm = value;
        else if (key == "vsat_1") vsat_1 = value;
        else if (key == "vsat_2") vsat_2 = value;
        else if (key == "offset1_v") offset1_v = value;
        else if (key == "offset2_v") offset2_v = value;
        else if (key == "trim_lsb_v") trim_lsb_v = value;
        else if (key == "trim_sign") trim_sign = value;
        else if (key == "trim_center") trim_center = value;
        else if (key == "trim_half_lsb") trim_half_lsb = value;
        else if (key == "comp_offset_v") comp_offset_v = value;
        else if (key == "comp_delay_ns") comp_delay_ns = value;
        else if (key == "short_pass") short_pass = value;
        else fail($sformatf("%s: unknown parameter %s", file, key));
    endtask

    task automatic check_ranges(input string file);
        for (int k = 0; k < 8; k++) begin
            if (!(tap1[k] > 0.0 && tap1[k] < 1.0 && tap2[k] > 0.0 && tap2[k] < 1.0))
                fail($sformatf("%s: tap fraction of code %0d outside 0 to 1", file, k));
            if (!(gbw2[k] > 0.0 && zero2[k] > 0.0 && p2_2[k] > 0.0))
                fail($sformatf("%s: stage 2 pole or zero of code %0d not positive", file, k));
            if (!(rsum1[k] > 0.0 && rsum2[k] > 0.0 && csum1[k] > 0.0 && csum2[k] > 0.0))
                fail($sformatf("%s: summing node of code %0d without a positive R and C", file, k));
            if (!(dcoc_k[k] > 0.0 && dcoc_k_fast[k] > 0.0 && dcoc_g[k] > 0.0 && dcoc_g_fast[k] > 0.0))
                fail($sformatf("%s: servo weight of code %0d not positive", file, k));
        end
        for (int c = 0; c < 15; c++)
            if (!(gbw1[c] > 0.0 && zero1[c] > 0.0 && p2_1[c] > 0.0))
                fail($sformatf("%s: stage 1 pole or zero of code %0d not positive", file, c));
        if (!(gm1_1 > 0.0 && gm1_2 > 0.0)) fail($sformatf("%s: gm1 not positive", file));
        if (!(a0_open > 1.0)) fail($sformatf("%s: open-loop gain not above 1", file));
        if (!(r_out_ohm >= 0.0 && string1_ohm > 0.0 && string2_ohm > 0.0))
            fail($sformatf("%s: a resistance is negative", file));
        if (!(vsat_1 > 0.0 && vsat_2 > 0.0)) fail($sformatf("%s: vsat not positive", file));
        if (!(trim_sign == 1.0 || trim_sign == -1.0)) fail($sformatf("%s: trim_sign is not 1 or -1", file));
        if (!(trim_lsb_v > 0.0)) fail($sformatf("%s: trim_lsb_v not positive", file));
        if (!(trim_center > 0.0 && trim_center < 63.0)) fail($sformatf("%s: trim_center outside 0 to 63", file));
        if (!(trim_half_lsb > -1.0 && trim_half_lsb < 1.0)) fail($sformatf("%s: trim_half_lsb outside -1 to 1", file));
        if (!(short_pass >= 0.0 && short_pass < 1.0)) fail($sformatf("%s: short_pass outside 0 to 1", file));
        if (!(comp_delay_ns >= 0.0)) fail($sformatf("%s: comp_delay_ns negative", file));
    endtask

    // A testbench may change one parameter after loading, for example the offset of a case
    task automatic override(input string key, input real value);
        set(key, value, "override");
        check_ranges("override");
        decoded = 'x;
    endtask

    // Tap and bank decode; a select that is not one-hot leaves the stage open
    function automatic int tap_index(input logic [7:0] select);
        int index;
        index = -1;
        for (int k = 0; k < 8; k++) begin
            if (select[k] === 1'b1) begin
                if (index >= 0) return -1;
                index = k;
            end else if (select[k] !== 1'b0) return -1;
        end
        return index;
    endfunction

    function automatic int bank_count(input logic [6:0] lines);
        int count;
        count = 0;
        for (int j = 0; j < 7; j++) begin
            if (lines[j] === 1'b1) count++;
            else if (lines[j] !== 1'b0) return -1;
        end
        return count;
    endfunction

    // Trim offset at core 1's input; HALF moves it by about half a step during the search.
    // Icarus reads $isunknown of a concatenation of arguments as 1, so each is tested alone.
    function automatic real trim_offset(input logic [5:0] code, input logic half_on);
        if ($isunknown(code) || $isunknown(half_on)) return 0.0;
        return trim_sign * trim_lsb_v * ($itor(code) - trim_center + trim_half_lsb * (half_on ? 1.0 : 0.0));
    endfunction

    // One stage, integrated by the trapezoidal rule: the summing node x follows the drive
    // (1 - f) vin + f y through tau_sum, the core's first pole u1 follows A0 e with
    // e = offset - x, w follows u1 through p2, and u = r u1 + (1 - r) w with r = p2 / z gives
    // the zero. The output compression sits inside the loop, so it is solved by Newton.
    real x_1 = 0.0, drive_1 = 0.0, u1_1 = 0.0, w_1 = 0.0, u_1 = 0.0, e_1 = 0.0, y_1 = 0.0;
    real x_2 = 0.0, drive_2 = 0.0, u1_2 = 0.0, w_2 = 0.0, u_2 = 0.0, e_2 = 0.0, y_2 = 0.0;

    function automatic real pole_a(input real tau);
        return (2.0 * tau - STEP_NS * 1e-9) / (2.0 * tau + STEP_NS * 1e-9);
    endfunction

    function automatic real pole_b(input real tau);
        return STEP_NS * 1e-9 / (2.0 * tau + STEP_NS * 1e-9);
    endfunction

    task automatic stage_step(inout real x, inout real drive, inout real u1, inout real w, inout real u,
                              inout real e, output real y, input real vin, input real offset, input real f,
                              input real tau_sum, input real a0, input real p1, input real zero, input real p2,
                              input real vsat);
        real a1, b1, a2, b2, a3, b3, r, q, c, k, base, g, dg, t, drive_next, x_next, e_next, u1_next;

        a1 = pole_a(1.0 / (2.0 * PI * p1));
        b1 = pole_b(1.0 / (2.0 * PI * p1));
        a2 = pole_a(1.0 / (2.0 * PI * p2));
        b2 = pole_b(1.0 / (2.0 * PI * p2));
        a3 = pole_a(tau_sum);
        b3 = pole_b(tau_sum);
        r = p2 / zero;
        q = r + (1.0 - r) * b2;

        // u = c + k (base - b3 f y) with y = vsat tanh(u / vsat)
        c = q * (a1 * u1 + b1 * a0 * e) + (1.0 - r) * (a2 * w + b2 * u1);
        k = q * b1 * a0;
        base = offset - a3 * x - b3 * drive - b3 * (1.0 - f) * vin;
        for (int i = 0; i < 40; i++) begin
            t = $tanh(u / vsat);
            g = u - c - k * (base - b3 * f * vsat * t);
            dg = 1.0 + k * b3 * f * (1.0 - t * t);
            u = u - g / dg;
            if (g / dg < 1e-9 * vsat && g / dg > -1e-9 * vsat) break;
        end

        y = vsat * $tanh(u / vsat);
        drive_next = (1.0 - f) * vin + f * y;
        x_next = a3 * x + b3 * (drive + drive_next);
        e_next = offset - x_next;
        u1_next = a1 * u1 + b1 * a0 * (e + e_next);
        w = a2 * w + b2 * (u1 + u1_next);
        u1 = u1_next;
        x = x_next;
        e = e_next;
        drive = drive_next;
    endtask

    task automatic stage_open(inout real x, inout real drive, inout real u1, inout real w, inout real u,
                              inout real e, output real y);
        x = 0.0;
        drive = 0.0;
        u1 = 0.0;
        w = 0.0;
        u = 0.0;
        e = 0.0;
        y = 0.0;
    endtask

    // Offset servos: the current I into X (A) integrates the stage's output with a finite DC
    // gain, I' = K v - (K / G) I, so I settles at G v. Explicit steps are enough, since the
    // servo's time constants are microseconds.
    real servo1 = 0.0, servo2 = 0.0;

    task automatic servo_step(inout real current, input real sense, input int code, input bit run,
                              input bit fast);
        real weight, admittance;
        if (!run || code < 0) begin
            current = 0.0;
            return;
        end
        weight = fast ? dcoc_k_fast[code] : dcoc_k[code];
        admittance = fast ? dcoc_g_fast[code] : dcoc_g[code];
        current = current + STEP_NS * 1e-9 * weight * (sense - current / admittance);
    endtask

    // Decode and loads, redone only when a control moves
    int k1, k2, n1, n2, core1_index;
    real trim_now, a0_1, a0_2, load_1;

    task automatic decode();
        k1 = tap_index(SEL1);
        k2 = tap_index(SEL2);
        n1 = bank_count(CC1);
        n2 = bank_count(CC2);
        load_1 = (k2 >= 0) ? 1.0 / (1.0 / string1_ohm + 1.0 / (tap2[k2] * string2_ohm)) : string1_ohm;
        a0_1 = a0_open * load_1 / (load_1 + r_out_ohm);
        a0_2 = a0_open * string2_ohm / (string2_ohm + r_out_ohm);
        core1_index = (n1 == 0 && k2 > 0) ? 7 + k2 : 7 - n1;
        trim_now = trim_offset(TRIM, HALF);
        decoded = {SEL1, SEL2, CC1, CC2, TRIM, HALF};
    endtask

    // Time step
    always #(STEP_NS) begin
        if (loaded) begin
            real input_level;
            bit servo_run;
            bit servo_fast;
            if ({SEL1, SEL2, CC1, CC2, TRIM, HALF} !== decoded) decode();
            if (k1 < 0 || k2 < 0) select_faults++;
            input_level = (SHORT === 1'b1) ? short_pass * VIN : VIN;

            // Each core's poles follow its bank setting, and stage 1's also stage 2's tap, which
            // loads it. Stage 1's parameters are those of the code that the controller decodes.
            if (k1 >= 0 && n1 >= 0)
                stage_step(x_1, drive_1, u1_1, w_1, u_1, e_1, y_1, input_level,
                           offset1_v + trim_now - servo1 / gm1_1, tap1[k1], rsum1[k1] * csum1[k1], a0_1,
                           gbw1[core1_index] / a0_1, zero1[core1_index], p2_1[core1_index], vsat_1);
            else
                stage_open(x_1, drive_1, u1_1, w_1, u_1, e_1, y_1);
            if (k2 >= 0 && n2 >= 0)
                stage_step(x_2, drive_2, u1_2, w_2, u_2, e_2, y_2, y_1, offset2_v - servo2 / gm1_2, tap2[k2],
                           rsum2[k2] * csum2[k2], a0_2, gbw2[7 - n2] / a0_2, zero2[7 - n2], p2_2[7 - n2],
                           vsat_2);
            else
                stage_open(x_2, drive_2, u1_2, w_2, u_2, e_2, y_2);
            VMID = y_1;
            VOUT = y_2;

            // The servos run with DCOC_EN high and SHORT low, and are held at zero otherwise
            servo_run = (DCOC_EN === 1'b1 && SHORT === 1'b0);
            servo_fast = (DCOC_FAST === 1'b1);
            servo_step(servo1, y_1, (n1 >= 0) ? 7 - n1 : -1, servo_run, servo_fast);
            servo_step(servo2, y_2, (n2 >= 0) ? 7 - n2 : -1, servo_run, servo_fast);
        end
    end

    // Comparator: the enable is taken while CLK is low, the decision on the rising edge
    logic enable_latched = 1'b0;
    always @(CLK or CMP_EN) if (CLK === 1'b0) enable_latched = CMP_EN;

    always @(posedge CLK) begin
        if (enable_latched === 1'b1) begin
            logic decision;
            decision = (VOUT + comp_offset_v > 0.0);
            COMP <= #(comp_delay_ns) decision;
        end
    end

    initial COMP = 1'b0;

endmodule
