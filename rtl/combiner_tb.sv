`timescale 1ns/1ps

module combiner_tb;

    localparam real PERIOD = 25.0;
    localparam int  MODEL_CYCLES = 4096;

    logic       clk = 0;
    logic       rst_n = 0;
    real        x = 0;
    logic [7:1] model_t, directed_t = '0;
    logic [3:1] model_s, directed_s = '0;
    logic [4:0] model_y, y;
    real        u1, u2;
    logic       directed = 0;

    wire [7:1] t = directed ? directed_t : model_t;
    wire [3:1] s = directed ? directed_s : model_s;

    mash_model model (.clk, .rst_n, .x, .t(model_t), .s(model_s), .y(model_y), .u1, .u2);
    combiner dut (.in({rst_n, ~clk, s, t}), .y(y));

    int failures = 0, checked = 0, word_min = 0, word_max = 0;
    int history_1 = 0, history_2 = 0;

    function automatic int ones(logic [7:1] bits, int width);
        int count = 0;
        for (int i = 1; i <= width; i++) count += int'(bits[i]);
        return count;
    endfunction

    // Yout = (V1m - V2) + (1 - z^-1)^2 YLS, with no history before reset is released
    task automatic check(logic [4:0] word, string source);
        int v1, v1m, v2, yls, expected;
        v1 = 2 * ones(t, 7) - 7;
        v1m = 2 * (2 * ones({4'b0, t[6], t[4], t[2]}, 3) - 3);
        v2 = 2 * ones({4'b0, s}, 3) - 3;
        yls = v1 - v1m;
        expected = rst_n ? (v1m - v2) + yls - 2 * history_1 + history_2 : 0;
        if (word !== 5'(expected) || expected < -16 || expected > 15) begin
            if (failures < 10) $display("mismatch at %0d ns (%s): t %b s %b gives %0d, the combiner %0d", $time, source, t, s, expected, $signed(word));
            failures++;
        end
        checked++;
        if (expected < word_min) word_min = expected;
        if (expected > word_max) word_max = expected;
        history_2 = rst_n ? history_1 : 0;
        history_1 = rst_n ? yls : 0;
    endtask

    // one cycle: decisions change at the rising clock (the strobe), dclk rises half a cycle later
    task automatic cycle(logic [7:1] next_t, logic [3:1] next_s);
        #(PERIOD / 2);
        clk = 1;
        directed_t = next_t;
        directed_s = next_s;
        #(PERIOD / 2);
        clk = 0;
        #1;
        check(y, directed ? "directed" : "model");
        if (!directed && model_y !== y) begin
            if (failures < 10) $display("mismatch at %0d ns: the model's own word %0d against %0d", $time, $signed(model_y), $signed(y));
            failures++;
        end
    endtask

    function automatic logic [7:1] thermometer(int count);
        return 7'((1 << count) - 1);
    endfunction

    initial begin
        // the model's decisions: reset, a -6 dBFS sine, then DC near both ends of the range
        for (int n = 0; n < MODEL_CYCLES; n++) begin
            x = n < MODEL_CYCLES / 2 ? 0.3 * $sin(6.283185307179586 * 67 * n / 2048) : (n < 3 * MODEL_CYCLES / 4 ? 0.5 : -0.5);
            cycle('0, '0);
            rst_n = n >= 1;
        end

        // directed: every thermometer code of stage one in three cycles running, with every stage-two code in the
        // third, which reaches both extreme words, +13 and -13
        directed = 1;
        for (int first = 0; first <= 7; first++)
            for (int second = 0; second <= 7; second++)
                for (int third = 0; third <= 7; third++)
                    for (int stage_two = 0; stage_two <= 3; stage_two++) begin
                        cycle(thermometer(first), 3'(thermometer(stage_two)));
                        cycle(thermometer(second), 3'(thermometer(3 - stage_two)));
                        cycle(thermometer(third), 3'(thermometer(stage_two)));
                    end

        // reset in the middle of a run
        cycle(thermometer(7), 3'b000);
        rst_n = 0;
        cycle(thermometer(6), 3'b000);
        cycle(thermometer(7), 3'b000);
        rst_n = 1;
        for (int n = 0; n < 8; n++) cycle(thermometer(7 * (n % 2)), 3'(thermometer(3 * (n % 2))));

        if (word_min != -13 || word_max != 13) begin
            $display("the words checked span %0d to %0d, not -13 to 13", word_min, word_max);
            failures++;
        end
        $display("words_checked = %0d", checked);
        $display("word_min = %0d", word_min);
        $display("word_max = %0d", word_max);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
