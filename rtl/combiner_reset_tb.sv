`timescale 1ns/1ps

module combiner_reset_tb;

    localparam real PERIOD = 25.0;             // mode A, fs = 40 MHz
    localparam real SETTLE = 0.4 * PERIOD;     // decisions change after the strobe that follows dclk
    localparam real RELEASE = 0.6 * PERIOD;    // rst_n rises in p1, away from either dclk edge
    localparam int  RESET_CYCLES = 4;
    localparam int  RUN_CYCLES = 32;

    logic       rst_n, dclk;
    logic [3:1] s;
    logic [7:1] t;
    logic [4:0] y;
    int unsigned seed = 32'd1;
    int unknown_outputs = 0;
    int checked = 0;

    combiner dut (.in({rst_n, dclk, s, t}), .y(y));

    function automatic logic [7:1] stage_one(int level);
        return 7'((1 << level) - 1);
    endfunction

    function automatic logic [3:1] stage_two(int level);
        return 3'((1 << level) - 1);
    endfunction

    // output bits that are x or z, with the first few reported
    task automatic check(string phase);
        int bad = 0;
        for (int i = 0; i < 5; i++)
            if ($isunknown(y[i]))
                bad++;
        if (bad > 0 && unknown_outputs < 20)
            $error("%s at %.1f ns: y = %b", phase, $realtime, y);
        unknown_outputs += bad;
        checked++;
    endtask

    task automatic decide();
        t = stage_one($urandom(seed) % 8);
        s = stage_two($urandom(seed) % 4);
    endtask

    initial begin
        // power-up: every register and input unknown
        {rst_n, dclk, s, t} = 'x;
        #(2.0);
        rst_n = 1'b0;
        #(3.0);

        // clock runs under reset with the decisions still unknown
        dclk = 1'b0;
        repeat (RESET_CYCLES) begin
            #(PERIOD / 2) dclk = 1'b1;
            #(SETTLE) check("in reset");
            #(PERIOD / 2 - SETTLE) dclk = 1'b0;
        end

        // valid decisions from the strobe after the next edge, then release
        #(PERIOD / 2) dclk = 1'b1;
        #(SETTLE) decide();
        #(PERIOD / 2 - SETTLE) dclk = 1'b0;
        #(RELEASE - PERIOD / 2) rst_n = 1'b1;
        check("at release");

        repeat (RUN_CYCLES) begin
            #(PERIOD - RELEASE) dclk = 1'b1;
            #(SETTLE) decide();
            check("after release");
            #(PERIOD / 2 - SETTLE) dclk = 1'b0;
            #(RELEASE - PERIOD / 2);
        end

        $display("checked %0d samples of five output bits", checked);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
