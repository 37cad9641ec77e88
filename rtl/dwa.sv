module dwa (
  input  logic       t2,
  input  logic       t4,
  input  logic       t6,
  input  logic       s1,
  input  logic       s2,
  input  logic       s3,
  input  logic       p2,
  input  logic       rst_n,
  output logic [8:0] sa,
  output logic [8:0] sb
);

  logic [1:0] ones_t;
  logic [1:0] zeros_s;
  logic [3:0] k;
  logic [3:0] ptr;
  logic [4:0] window_end;

  // k = 2*(t2+t4+t6) + 3 - (s1+s2+s3), counted so that a bubble still gives the rule
  assign ones_t  = 2'(t2) + 2'(t4) + 2'(t6);
  assign zeros_s = 2'(!s1) + 2'(!s2) + 2'(!s3);
  assign k = {1'b0, ones_t, 1'b0} + 4'(zeros_s);
  assign window_end = 5'(ptr) + 5'(k);

  always_comb begin
    for (int i = 0; i < 9; i++) begin
      sb[i] = 4'(i) < k;
      sa[i] = (4'(i) >= ptr && 5'(i) < window_end) || 5'(i + 9) < window_end;
    end
  end

  // the pointer moves after the units were used in p2 and before the next decisions arrive
  always_ff @(negedge p2 or negedge rst_n) begin
    if (!rst_n)
      ptr <= '0;
    else if (window_end >= 5'd9)
      ptr <= 4'(window_end - 5'd9);
    else
      ptr <= window_end[3:0];
  end

endmodule
