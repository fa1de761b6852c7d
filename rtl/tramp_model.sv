// Tramp real-number model
//
// Each stage is the inverting ladder amplifier around one core. With tap
// fraction f the summing node sees (1 - f) of the input and f of the output, so
// the ideal gain is -(1 - f) / f, and the core's open-loop gain
// A(s) = A0 / ((1 + s/p1) (1 + s/p2)) closes the loop through f. A0 falls with
// the load as A0 = a0_open RL / (RL + r_out), where stage 1's load is its own
// string in parallel with stage 2's input, and p1 = gbw / A0 keeps the Miller
// gain-bandwidth. The core's output compresses as vsat tanh(u / vsat) inside the
// loop. The trim adds its offset at core 1's input, and the comparator samples
// the output on the rising CLK edge. Parameters come from block simulations, read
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

    // Parameters, per stage where the load differs
    real tap1 [8];
    real tap2 [8];
    real a0_open, r_out_ohm, string1_ohm, string2_ohm;
    real vsat_1, vsat_2;
    real gbw1 [8];
    real gbw2 [8];
    real p2_1 [8];
    real p2_2 [8];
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
            required.push_back($sformatf("gbw1_%0d", k));
            required.push_back($sformatf("gbw2_%0d", k));
            required.push_back($sformatf("p2_1_%0d", k));
            required.push_back($sformatf("p2_2_%0d", k));
        end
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

    function automatic int indexed(input string key, input string prefix);
        for (int k = 0; k < 8; k++)
            if (key == $sformatf("%s%0d", prefix, k)) return k;
        return -1;
    endfunction

    task automatic set(input string key, input real value, input string file);
        if (indexed(key, "tap1_") >= 0) tap1[indexed(key, "tap1_")] = value;
        else if (indexed(key, "tap2_") >= 0) tap2[indexed(key, "tap2_")] = value;
        else if (indexed(key, "gbw1_") >= 0) gbw1[indexed(key, "gbw1_")] = value;
        else if (indexed(key, "gbw2_") >= 0) gbw2[indexed(key, "gbw2_")] = value;
        else if (indexed(key, "p2_1_") >= 0) p2_1[indexed(key, "p2_1_")] = value;
        else if (indexed(key, "p2_2_") >= 0) p2_2[indexed(key, "p2_2_")] = value;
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
            if (!(gbw1[k] > 0.0 && p2_1[k] > 0.0 && gbw2[k] > 0.0 && p2_2[k] > 0.0))
                fail($sformatf("%s: pole of code %0d not positive", file, k));
        end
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

    // One stage: two poles integrated by the trapezoidal rule, the output
    // compression solved by Newton at every step since it sits inside the loop
    real u1_1 = 0.0, u_1 = 0.0, e_1 = 0.0, y_1 = 0.0;
    real u1_2 = 0.0, u_2 = 0.0, e_2 = 0.0, y_2 = 0.0;

    task automatic stage_step(inout real u1, inout real u, inout real e, output real y, input real vin,
                              input real offset, input real f, input real a0, input real p1, input real p2,
                              input real vsat);
        real h, tau1, tau2, a1, b1, a2, b2, c, k, base, g, dg, t, e_next;

        h = STEP_NS * 1e-9;
        tau1 = 1.0 / (2.0 * PI * p1);
        tau2 = 1.0 / (2.0 * PI * p2);
        a1 = (2.0 * tau1 - h) / (2.0 * tau1 + h);
        b1 = h / (2.0 * tau1 + h);
        a2 = (2.0 * tau2 - h) / (2.0 * tau2 + h);
        b2 = h / (2.0 * tau2 + h);

        // u = c + k e with e = offset - (1 - f) vin - f y and y = vsat tanh(u / vsat)
        c = a2 * u + b2 * u1 + b2 * (a1 * u1 + b1 * a0 * e);
        k = b2 * b1 * a0;
        base = offset - (1.0 - f) * vin;
        for (int i = 0; i < 40; i++) begin
            t = $tanh(u / vsat);
            g = u - c - k * (base - f * vsat * t);
            dg = 1.0 + k * f * (1.0 - t * t);
            u = u - g / dg;
            if (g / dg < 1e-9 * vsat && g / dg > -1e-9 * vsat) break;
        end

        y = vsat * $tanh(u / vsat);
        e_next = base - f * y;
        u1 = a1 * u1 + b1 * a0 * (e + e_next);
        e = e_next;
    endtask

    task automatic stage_open(inout real u1, inout real u, inout real e, output real y);
        u1 = 0.0;
        u = 0.0;
        e = 0.0;
        y = 0.0;
    endtask

    // Decode and loads, redone only when a control moves
    int k1, k2, n1, n2;
    real trim_now, a0_1, a0_2, load_1;

    task automatic decode();
        k1 = tap_index(SEL1);
        k2 = tap_index(SEL2);
        n1 = bank_count(CC1);
        n2 = bank_count(CC2);
        load_1 = (k2 >= 0) ? 1.0 / (1.0 / string1_ohm + 1.0 / (tap2[k2] * string2_ohm)) : string1_ohm;
        a0_1 = a0_open * load_1 / (load_1 + r_out_ohm);
        a0_2 = a0_open * string2_ohm / (string2_ohm + r_out_ohm);
        trim_now = trim_offset(TRIM, HALF);
        decoded = {SEL1, SEL2, CC1, CC2, TRIM, HALF};
    endtask

    // Time step
    always #(STEP_NS) begin
        if (loaded) begin
            real input_level;
            if ({SEL1, SEL2, CC1, CC2, TRIM, HALF} !== decoded) decode();
            if (k1 < 0 || k2 < 0) select_faults++;
            input_level = (SHORT === 1'b1) ? short_pass * VIN : VIN;

            // The poles follow the bank setting, which the controller keeps at 7 - tap
            if (k1 >= 0 && n1 >= 0)
                stage_step(u1_1, u_1, e_1, y_1, input_level, offset1_v + trim_now, tap1[k1], a0_1,
                           gbw1[7 - n1] / a0_1, p2_1[7 - n1], vsat_1);
            else
                stage_open(u1_1, u_1, e_1, y_1);
            if (k2 >= 0 && n2 >= 0)
                stage_step(u1_2, u_2, e_2, y_2, y_1, offset2_v, tap2[k2], a0_2, gbw2[7 - n2] / a0_2,
                           p2_2[7 - n2], vsat_2);
            else
                stage_open(u1_2, u_2, e_2, y_2);
            VMID = y_1;
            VOUT = y_2;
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
