`timescale 1ns/1ps

module mash_model (
    input  logic       clk,
    input  logic       rst_n,
    input  real        x,
    output logic [7:1] t,
    output logic [3:1] s,
    output logic [4:0] y,
    output real        u1,
    output real        u2
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real VREF = 0.6;
    localparam int  UNITS = 9;
    localparam int  SCALARS = 24;
    localparam int  POINTS = 64;

    // parameter file
    string scalar_name [0:SCALARS-1];
    real   scalar_value [0:SCALARS-1];
    int    scalar_seen [0:SCALARS-1];
    string curve_name [0:3];
    real   curve_u [0:3][0:POINTS-1];
    real   curve_e [0:3][0:POINTS-1];
    int    curve_count [0:3];
    real   thr1 [1:7];
    real   thr2 [1:3];
    int    thr1_count, thr2_count;
    string words [0:3];
    int    word_count;

    // run settings
    string parameter_file, mode, noise_label;
    int    mismatch_seed, noise_seed, noise_on;
    real   cs1_factor, cu1_factor, cs2_factor, cu2_factor;

    // one entry per stage
    real cs [1:2], ci [1:2], cp [1:2], dac_mean [1:2];
    real unit_p [1:2][0:UNITS-1];
    real unit_n [1:2][0:UNITS-1];
    real settle [1:2], ota_noise [1:2], ktc_charge [1:2];
    int  curve [1:2];
    int  last_segment [1:2];

    int mismatch_state, noise_state;

    // state
    real u1_held, u2_held;
    int  pointer;

    task automatic split(input string line);
        int start;
        byte c;
        bit comment;
        word_count = 0;
        start = -1;
        comment = 0;
        for (int i = 0; i <= line.len() && !comment; i++) begin
            c = i < line.len() ? line[i] : " ";
            comment = c == "#";
            if (c == " " || c == 8'd9 || c == 8'd10 || c == 8'd13 || comment) begin
                if (start >= 0) begin
                    if (word_count < 4) words[word_count] = line.substr(start, i - 1);
                    word_count++;
                end
                start = -1;
            end else if (start < 0) begin
                start = i;
            end
        end
    endtask

    function automatic bit is_digit(byte c);
        return c >= "0" && c <= "9";
    endfunction

    // [+-] digits [. digits] [e [+-] digits], with a digit on at least one side of the point
    function automatic bit is_number(string word);
        int i, digits;
        i = 0;
        digits = 0;
        if (i < word.len() && (word[i] == "+" || word[i] == "-")) i++;
        while (i < word.len() && is_digit(word[i])) begin i++; digits++; end
        if (i < word.len() && word[i] == ".") begin
            i++;
            while (i < word.len() && is_digit(word[i])) begin i++; digits++; end
        end
        if (digits == 0) return 0;
        if (i < word.len() && (word[i] == "e" || word[i] == "E")) begin
            i++;
            if (i < word.len() && (word[i] == "+" || word[i] == "-")) i++;
            digits = 0;
            while (i < word.len() && is_digit(word[i])) begin i++; digits++; end
            if (digits == 0) return 0;
        end
        return i == word.len();
    endfunction

    function automatic real number(string where, string word);
        if (!is_number(word)) $fatal(1, "%s: '%s' is not a number", where, word);
        return word.atoreal();
    endfunction

    function automatic int scalar_index(string name);
        for (int i = 0; i < SCALARS; i++)
            if (scalar_name[i] == name) return i;
        return -1;
    endfunction

    function automatic int curve_index(string name);
        for (int i = 0; i < 4; i++)
            if (curve_name[i] == name) return i;
        return -1;
    endfunction

    function automatic real value(string name);
        return scalar_value[scalar_index(name)];
    endfunction

    // a name such as settle1_b or ota2_b_curve belongs to one mode
    function automatic bit of_mode(string name, string letter);
        for (int i = 0; i + 2 < name.len(); i++)
            if ((name[i] == "1" || name[i] == "2") && name[i + 1] == "_" && name[i + 2] == letter[0]) return 1;
        return 0;
    endfunction

    task automatic name_entries;
        string names [0:SCALARS-1];
        names = '{"temp_k", "vdd", "cu_f", "cu_sigma",
                  "cs1_units", "ci1_units", "dac1_units", "cs2_units", "ci2_units", "dac2_units", "cp1_f", "cp2_f",
                  "ota1_a_gain_db", "ota1_b_gain_db", "ota2_a_gain_db", "ota2_b_gain_db",
                  "settle1_a", "settle1_b", "settle2_a", "settle2_b",
                  "noise1_a_v2", "noise1_b_v2", "noise2_a_v2", "noise2_b_v2"};
        for (int i = 0; i < SCALARS; i++) begin
            scalar_name[i] = names[i];
            scalar_seen[i] = 0;
        end
        curve_name[0] = "ota1_a_curve";
        curve_name[1] = "ota1_b_curve";
        curve_name[2] = "ota2_a_curve";
        curve_name[3] = "ota2_b_curve";
        for (int i = 0; i < 4; i++) curve_count[i] = 0;
        thr1_count = 0;
        thr2_count = 0;
    endtask

    // the other mode's entries may be left out of a file made for one mode
    task automatic read_parameters(string path, string run_mode);
        int fd, line_number, index;
        string line, where, other;
        real first, second;
        string mode_names [0:3];
        mode_names = '{"1_a", "1_b", "2_a", "2_b"};
        other = run_mode == "a" ? "b" : "a";
        name_entries();
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "%s: cannot be opened", path);
        line_number = 0;
        while ($fgets(line, fd)) begin
            line_number++;
            where = $sformatf("%s:%0d", path, line_number);
            split(line);
            if (word_count == 0) continue;
            if (word_count > 3) $fatal(1, "%s: more than two values", where);
            if (word_count < 2) $fatal(1, "%s: '%s' has no value", where, words[0]);
            first = number(where, words[1]);
            if (word_count == 3) second = number(where, words[2]);
            index = scalar_index(words[0]);
            if (index >= 0) begin
                if (word_count != 2) $fatal(1, "%s: %s takes one value", where, words[0]);
                if (scalar_seen[index]) $fatal(1, "%s: %s given twice", where, words[0]);
                scalar_value[index] = first;
                scalar_seen[index] = 1;
            end else if (words[0] == "thr1" || words[0] == "thr2") begin
                if (word_count != 2) $fatal(1, "%s: %s takes one value", where, words[0]);
                if (words[0] == "thr1") begin
                    thr1_count++;
                    if (thr1_count > 7) $fatal(1, "%s: more than seven thr1 lines", where);
                    thr1[thr1_count] = first;
                end else begin
                    thr2_count++;
                    if (thr2_count > 3) $fatal(1, "%s: more than three thr2 lines", where);
                    thr2[thr2_count] = first;
                end
            end else begin
                index = curve_index(words[0]);
                if (index < 0) $fatal(1, "%s: unknown name '%s'", where, words[0]);
                if (word_count != 3) $fatal(1, "%s: a point of %s takes two values", where, words[0]);
                if (curve_count[index] == POINTS) $fatal(1, "%s: %s has more than %0d points", where, words[0], POINTS);
                if (curve_count[index] > 0 && first <= curve_u[index][curve_count[index] - 1])
                    $fatal(1, "%s: %s is not in ascending u", where, words[0]);
                curve_u[index][curve_count[index]] = first;
                curve_e[index][curve_count[index]] = second;
                curve_count[index]++;
            end
        end
        $fclose(fd);

        // completeness
        for (int i = 0; i < SCALARS; i++)
            if (!scalar_seen[i] && !of_mode(scalar_name[i], other)) $fatal(1, "%s: %s is missing", path, scalar_name[i]);
        if (thr1_count != 7 || thr2_count != 3) $fatal(1, "%s: %0d thr1 and %0d thr2 lines, not 7 and 3", path, thr1_count, thr2_count);
        for (int i = 1; i < 7; i++) if (thr1[i + 1] <= thr1[i]) $fatal(1, "%s: thr1 is not ascending", path);
        for (int i = 1; i < 3; i++) if (thr2[i + 1] <= thr2[i]) $fatal(1, "%s: thr2 is not ascending", path);
        for (int c = 0; c < 4; c++) begin
            if (curve_count[c] == 0 && of_mode(curve_name[c], other)) continue;
            if (curve_count[c] < 9) $fatal(1, "%s: %s has %0d points, fewer than 9", path, curve_name[c], curve_count[c]);
            if (curve_u[c][0] > -0.4 + 1e-6 || curve_u[c][curve_count[c] - 1] < 0.4 - 1e-6)
                $fatal(1, "%s: %s does not span -0.4 to 0.4 V", path, curve_name[c]);
            for (int i = 1; i < curve_count[c]; i++)
                if (curve_e[c][i] <= curve_e[c][i - 1]) $fatal(1, "%s: e of %s does not rise with u", path, curve_name[c]);
        end
        if (value("temp_k") <= 0 || value("cu_f") <= 0 || value("cu_sigma") < 0)
            $fatal(1, "%s: temp_k and cu_f must be positive, cu_sigma not negative", path);
        foreach (mode_names[i]) begin
            if (!scalar_seen[scalar_index({"settle", mode_names[i]})] && of_mode(mode_names[i], other)) continue;
            if (value({"settle", mode_names[i]}) < 0 || value({"settle", mode_names[i]}) >= 1)
                $fatal(1, "%s: settle%s lies outside 0 to 1", path, mode_names[i]);
            if (value({"noise", mode_names[i], "_v2"}) < 0) $fatal(1, "%s: noise%s_v2 is negative", path, mode_names[i]);
        end
    endtask

    task automatic normal(inout int state, output real sample);
        real first, second;
        first = (real'($random(state) & 32'h7fff_ffff) + 0.5) / 2147483648.0;
        second = (real'($random(state) & 32'h7fff_ffff) + 0.5) / 2147483648.0;
        sample = $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
    endtask

    // one side of an array: the sum of its units, each drawn with its own error unless mismatch_seed is 0
    task automatic draw_array(real units, output real capacitance);
        int count;
        real draw;
        count = $rtoi(units + 0.5);
        if (count < 1) $fatal(1, "an array of %g units", units);
        capacitance = 0;
        for (int i = 0; i < count; i++) begin
            draw = 0;
            if (mismatch_seed != 0) normal(mismatch_state, draw);
            capacitance += value("cu_f") * units / count * (1.0 + value("cu_sigma") * draw);
        end
    endtask

    task automatic build_stage(int stage, real sampling_factor, real dac_factor);
        real p, n;
        string prefix;
        prefix = stage == 1 ? "1" : "2";
        if ($rtoi(value({"dac", prefix, "_units"}) + 0.5) != UNITS)
            $fatal(1, "dac%s_units is %g, but the selection logic drives nine units", prefix, value({"dac", prefix, "_units"}));

        // the sampling and integrating arrays enter through the mean of both sides, since their difference moves
        // only the common mode and a fixed offset
        draw_array(value({"cs", prefix, "_units"}), p);
        draw_array(value({"cs", prefix, "_units"}), n);
        cs[stage] = sampling_factor * (p + n) / 2;
        draw_array(value({"ci", prefix, "_units"}), p);
        draw_array(value({"ci", prefix, "_units"}), n);
        ci[stage] = (p + n) / 2;
        cp[stage] = value({"cp", prefix, "_f"});
        dac_mean[stage] = 0;
        for (int i = 0; i < UNITS; i++) begin
            draw_array(1.0, p);
            draw_array(1.0, n);
            unit_p[stage][i] = dac_factor * p;
            unit_n[stage][i] = dac_factor * n;
            dac_mean[stage] += dac_factor * (p + n) / 2;
        end

        settle[stage] = value({"settle", prefix, "_", mode});
        ota_noise[stage] = noise_on ? $sqrt(value({"noise", prefix, "_", mode, "_v2"})) : 0.0;
        curve[stage] = curve_index({"ota", prefix, "_", mode, "_curve"});
        last_segment[stage] = 0;

        // estimate: p1 and p2 each leave kT C of charge noise on each side of every switched capacitor
        ktc_charge[stage] = noise_on ? $sqrt(4.0 * BOLTZMANN * value("temp_k") * (cs[stage] + dac_mean[stage])) : 0.0;
    endtask

    // the search starts from the segment found last, because Icarus takes about a microsecond a step
    function automatic int segment(int stage, real u);
        int c, i;
        c = curve[stage];
        i = last_segment[stage];
        while (i > 0 && u < curve_u[c][i]) i--;
        while (i < curve_count[c] - 2 && u > curve_u[c][i + 1]) i++;
        last_segment[stage] = i;
        return i;
    endfunction

    // static OTA curve, linear between points and along the end segments beyond them
    function automatic real ota_input(int stage, real u);
        int c, i;
        c = curve[stage];
        i = segment(stage, u);
        return curve_e[c][i] + (u - curve_u[c][i]) * (curve_e[c][i + 1] - curve_e[c][i]) / (curve_u[c][i + 1] - curve_u[c][i]);
    endfunction

    // Charge conservation at the summing node: the held island (ci, cp at vx = -e(u)) joins the switched array,
    // which brings charge. With vx = -e(u') this gives u' + joined / ci e(u') = target. It is solved exactly on one
    // segment of the curve at a time, until the solution lies on the segment that gave it.
    function automatic real integrate(int stage, real u, real charge);
        real held, joined, target, slope, next;
        int c, i, found;
        c = curve[stage];
        held = ci[stage] + cp[stage];
        joined = held + cs[stage] + dac_mean[stage];
        target = u + charge / ci[stage] + held / ci[stage] * ota_input(stage, u);
        next = u;
        found = 0;
        for (int iteration = 0; iteration < 2 * POINTS && !found; iteration++) begin
            i = segment(stage, next);
            slope = (curve_e[c][i + 1] - curve_e[c][i]) / (curve_u[c][i + 1] - curve_u[c][i]);
            next = (target - joined / ci[stage] * (curve_e[c][i] - slope * curve_u[c][i])) / (1.0 + joined / ci[stage] * slope);
            found = segment(stage, next) == i;
        end
        if (!found) $fatal(1, "stage %0d: no solution for u at %g", stage, u);
        return u + (1.0 - settle[stage]) * (next - u);
    endfunction

    initial begin
        if (!$value$plusargs("params=%s", parameter_file)) $fatal(1, "no +params=FILE");
        if (!$value$plusargs("mode=%s", mode)) mode = "a";
        if (mode != "a" && mode != "b") $fatal(1, "+mode=%s: a or b", mode);
        if (!$value$plusargs("mismatch_seed=%d", mismatch_seed)) mismatch_seed = 0;
        if (!$value$plusargs("noise_seed=%d", noise_seed)) noise_seed = 1;
        if (!$value$plusargs("noise=%d", noise_on)) noise_on = 1;
        if (!$value$plusargs("cs1_factor=%f", cs1_factor)) cs1_factor = 1.0;
        if (!$value$plusargs("cu1_factor=%f", cu1_factor)) cu1_factor = 1.0;
        if (!$value$plusargs("cs2_factor=%f", cs2_factor)) cs2_factor = 1.0;
        if (!$value$plusargs("cu2_factor=%f", cu2_factor)) cu2_factor = 1.0;
        mismatch_state = mismatch_seed;
        noise_state = noise_seed;

        read_parameters(parameter_file, mode);
        build_stage(1, cs1_factor, cu1_factor);
        build_stage(2, cs2_factor, cu2_factor);
        noise_label = "noise off";
        if (noise_on) noise_label = "noise on (kT/C and OTA noise are estimates)";
        $display("model: mode %s, cs1/ci1 %.5f, cu1/ci1 %.5f, cs2/ci2 %.5f, cu2/ci2 %.5f, mismatch seed %0d, %s",
                 mode, cs[1] / ci[1], dac_mean[1] / UNITS / ci[1], cs[2] / ci[2], dac_mean[2] / UNITS / ci[2],
                 mismatch_seed, noise_label);

        u1_held = 0;
        u2_held = 0;
        pointer = 0;
        t = '0;
        s = '0;
        u1 = 0;
        u2 = 0;
    end

    always @(posedge clk) begin : cycle
        logic [7:1] t_now;
        logic [3:1] s_now;
        int  word, k;
        real dac1, dac2, kt1, kt2, ota1, ota2, next1, next2;

        // quantisers on the held outputs
        for (int i = 1; i <= 7; i++) t_now[i] = u1_held > thr1[i];
        for (int j = 1; j <= 3; j++) s_now[j] = u2_held > thr2[j];
        word = (4 * (int'(t_now[2]) + int'(t_now[4]) + int'(t_now[6])) - 6) - (2 * (int'(s_now[1]) + int'(s_now[2]) + int'(s_now[3])) - 3);
        k = (word + 9) / 2;

        // a selected unit takes its p-side plate to refp, an unselected one its n-side plate
        dac1 = 0;
        dac2 = 0;
        for (int unit = 0; unit < UNITS; unit++) begin
            dac1 += (unit - pointer + UNITS) % UNITS < k ? VREF * unit_p[1][unit] : -VREF * unit_n[1][unit];
            dac2 += unit < k ? VREF * unit_p[2][unit] : -VREF * unit_n[2][unit];
        end
        pointer = rst_n ? (pointer + k) % UNITS : 0;

        kt1 = 0;
        kt2 = 0;
        ota1 = 0;
        ota2 = 0;
        if (noise_on) begin
            normal(noise_state, kt1);
            normal(noise_state, kt2);
            normal(noise_state, ota1);
            normal(noise_state, ota2);
        end

        // stage one integrates x - y, stage two y - u1
        next1 = integrate(1, u1_held, cs[1] * x - dac1 + ktc_charge[1] * kt1) + ota_noise[1] * ota1;
        next2 = integrate(2, u2_held, -cs[2] * u1_held + dac2 + ktc_charge[2] * kt2) + ota_noise[2] * ota2;

        t <= t_now;
        s <= s_now;
        u1 <= u1_held;
        u2 <= u2_held;
        u1_held = next1;
        u2_held = next2;
    end

    // dclk rises half a cycle after the decisions change
    combiner combine (.in({rst_n, ~clk, s, t}), .y(y));

endmodule
