// reset with clk running: code 512 while rst_n is low, never an unknown output after it

`timescale 1ps / 1fs

module tubsteer_decoder_reset_tb;

  localparam real PERIOD = 10000.0;  // ps
  localparam real HOST_DELAY = 1000.0;  // ps
  localparam real SAMPLE = 100.0;  // ps between samples of the outputs
  localparam int RESET_CLOCKS = 4;
  localparam int RUN_CLOCKS = 40;
  localparam logic [20:0] MIDSCALE = {6'b000000, 15'h00ff};

  logic clk = 0;
  logic rst_n = 1;
  logic [9:0] d = 'x;
  logic [14:0] t;
  logic [5:0] b;

  tubsteer_decoder decoder (.clk(clk), .rst_n(rst_n), .d(d), .t(t), .b(b));

  int unknown_outputs = 0;
  int failures = 0;
  logic armed = 0;
  logic done = 0;
  int seed = 7;

  always #(PERIOD / 2) clk = ~clk;

  // outputs are sampled on a fine grid and at every change once rst_n has fallen. The
  // reduction XOR is x for any x or z bit; Icarus reads $isunknown of a concatenation of
  // zeros as unknown.
  always @(t, b)
    if (armed && (^{b, t}) === 1'bx) unknown_outputs++;
  initial begin
    wait (armed);
    while (!done) begin
      if ((^{b, t}) === 1'bx) unknown_outputs++;
      #(SAMPLE);
    end
  end

  initial begin
    logic [9:0] code;

    // the host drives nothing yet and the flip-flops hold no value: rst_n falls between edges
    #(PERIOD / 4) rst_n = 0;
    #1 armed = 1;
    for (int cycle = 0; cycle < RESET_CLOCKS; cycle++) begin
      @(posedge clk) #(HOST_DELAY);
      if ({b, t} !== MIDSCALE) begin
        failures++;
        $display("reset cycle %0d: t = %b, b = %b", cycle, t, b);
      end
      // the host starts driving during reset; its word must not pass
      if (cycle == 1) d = 10'd1023;
      if (cycle == 2) d = 10'd0;
    end

    // release between edges, then a pseudo-random walk
    #(PERIOD / 4) rst_n = 1;
    for (int cycle = 0; cycle < RUN_CLOCKS; cycle++) begin
      @(posedge clk) #(HOST_DELAY);
      if (cycle == 0 && {b, t} !== {6'd0, 15'd0}) begin
        failures++;
        $display("first clock after reset: t = %b, b = %b, expected code 0", t, b);
      end
      code = $random(seed);
      d = code;
    end
    done = 1;
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("reset_failures = %0d", failures);
    $finish;
  end

endmodule
