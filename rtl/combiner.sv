`timescale 1ns/1ps

// one input and one output vector, because vlnggen reorders separate ports
module combiner (
    input  logic [11:0] in,
    output logic [4:0]  y
);

    logic       rst_n, dclk;
    logic [3:1] s;
    logic [7:1] t;
    logic signed [4:0] v1, v1m, v2, yls, yls_1, yls_2;

    assign {rst_n, dclk, s, t} = in;

    // stage one: count of ones minus count of zeros
    always_comb begin
        v1 = -5'sd7;
        for (int i = 1; i <= 7; i++)
            v1 = v1 + (t[i] ? 5'sd2 : 5'sd0);
    end

    assign v1m = 5'(4 * (int'(t[2]) + int'(t[4]) + int'(t[6])) - 6);
    assign v2  = 5'(2 * (int'(s[1]) + int'(s[2]) + int'(s[3])) - 3);
    assign yls = v1 - v1m;

    always_ff @(posedge dclk or negedge rst_n) begin
        if (!rst_n) begin
            yls_1 <= '0;
            yls_2 <= '0;
            y     <= '0;
        end else begin
            yls_1 <= yls;
            yls_2 <= yls_1;
            y     <= (v1m - v2) + yls - (yls_1 <<< 1) + yls_2;
        end
    end

endmodule
