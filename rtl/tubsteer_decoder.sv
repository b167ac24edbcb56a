module tubsteer_decoder (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [9:0] d,
    output logic [14:0] t,
    output logic [5:0]  b
);

  localparam logic [14:0] MIDSCALE_T = 15'h00ff;

  // thermometer of the top four bits
  logic [3:0] unary;
  logic [14:0] thermometer;
  assign unary = d[9:6];
  always_comb
    for (int k = 0; k < 15; k++) thermometer[k] = int'(unary) > k;

  // the decoded word is registered, so every output comes from a flip-flop
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      t <= MIDSCALE_T;
      b <= '0;
    end else begin
      t <= thermometer;
      b <= d[5:0];
    end

endmodule
