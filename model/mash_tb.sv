`timescale 1ns/1ps

module mash_tb;

    logic       clk = 0;
    logic       rst_n = 0;
    real        x = 0;
    logic [7:1] t;
    logic [3:1] s;
    logic [4:0] y;
    real        u1, u2;

    string record, mode;
    int    cycles, reset_cycles, tone_cycles, tone_period, fd;
    real   amplitude, offset, period;

    mash_model model (.clk, .rst_n, .x, .t, .s, .y, .u1, .u2);

    function automatic real input_at(int n);
        return offset + amplitude * $sin(6.283185307179586 * tone_cycles * real'(n % tone_period) / tone_period);
    endfunction

    initial begin
        if (!$value$plusargs("record=%s", record)) $fatal(1, "no +record=FILE");
        if (!$value$plusargs("cycles=%d", cycles) || cycles < 1) $fatal(1, "no +cycles=N");
        if (!$value$plusargs("mode=%s", mode)) mode = "a";
        if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0;
        if (!$value$plusargs("offset=%f", offset)) offset = 0;
        if (!$value$plusargs("tone_cycles=%d", tone_cycles)) tone_cycles = 0;
        if (!$value$plusargs("tone_period=%d", tone_period)) tone_period = 1;
        if (!$value$plusargs("reset_cycles=%d", reset_cycles)) reset_cycles = 2;
        if (tone_period < 1) $fatal(1, "+tone_period=%0d", tone_period);
        period = mode == "b" ? 50.0 : 25.0;

        fd = $fopen(record, "w");
        if (fd == 0) $fatal(1, "%s: cannot be written", record);
        $fdisplay(fd, "# cycle x t7..t1 s3..s1 y u1 u2");

        // x and rst_n change after dclk, half a cycle before the next sampling edge
        x = input_at(0);
        for (int n = 0; n < cycles; n++) begin
            #(period / 2) clk = 1;
            #(period / 2) clk = 0;
            #1;
            $fdisplay(fd, "%0d %.9e %b %b %0d %.9e %.9e", n, x, t, s, $signed(y), u1, u2);
            x = input_at(n + 1);
            rst_n = n + 1 >= reset_cycles;
        end

        $fdisplay(fd, "# end %0d", cycles);
        $fclose(fd);
        $finish;
    end

endmodule
