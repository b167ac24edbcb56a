// every code through the decoder into the real-number model

`timescale 1ps / 1fs

module tubsteer_decoder_tb;

  localparam int UNARY = 15;
  localparam int BINARY = 6;
  localparam real PERIOD = 10000.0;  // ps
  localparam real HOST_DELAY = 1000.0;  // ps, d changes after the rising edge
  localparam real SETTLED = 9500.0;  // ps after the falling edge that launches a code

  logic clk = 0;
  logic rst_n = 0;
  logic [9:0] d = 0;
  logic [UNARY-1:0] t;
  logic [BINARY-1:0] b;
  real outp, outn;

  tubsteer_decoder decoder (.clk(clk), .rst_n(rst_n), .d(d), .t(t), .b(b));
  tubsteer_model #(.UNARY(UNARY), .BINARY(BINARY)) model (.clk(clk), .t(t), .b(b), .outp(outp), .outn(outn));

  // expected per code: source mask (t0 to t14, then b0 to b5) and level in LSB
  int codes[$];
  // Icarus compares a queue of narrow vectors wrongly, so the masks are kept as int
  int masks[$];
  logic [UNARY+BINARY-1:0] expected;
  real levels[$];
  real tolerance, lsb_volts;
  int failures = 0;
  int code_failures = 0;
  int level_failures = 0;
  real worst_error = 0.0;

  task automatic read_codes(input string path);
    int fd, count, code, mask;
    real level;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "decoder tb: cannot open %s", path);
    while (!$feof(fd)) begin
      count = $fscanf(fd, "%d %d %f\n", code, mask, level);
      if (count == -1) break;
      if (count != 3) $fatal(1, "decoder tb: unreadable line in %s", path);
      codes.push_back(code);
      masks.push_back(mask);
      levels.push_back(level);
    end
    $fclose(fd);
    if (codes.size() < 2) $fatal(1, "decoder tb: %s holds fewer than two codes", path);
  endtask

  always #(PERIOD / 2) clk = ~clk;

  initial begin
    string parameters, record;
    real error;
    if (!$value$plusargs("parameters=%s", parameters)) $fatal(1, "decoder tb: +parameters= is missing");
    if (!$value$plusargs("codes=%s", record)) $fatal(1, "decoder tb: +codes= is missing");
    if (!$value$plusargs("lsb=%f", lsb_volts)) $fatal(1, "decoder tb: +lsb= is missing");
    if (!$value$plusargs("tolerance=%f", tolerance)) $fatal(1, "decoder tb: +tolerance= is missing");
    read_codes(record);
    model.load_parameters(parameters);

    // reset, then the first code settled in the model before the record starts
    d = codes[0];
    #(PERIOD / 4) model.start({b, t});
    @(posedge clk) #(HOST_DELAY) rst_n = 1;
    repeat (3) @(posedge clk);

    // code i is driven after rising edge i, registered at edge i + 1, taken by the
    // latches at the falling edge after that and settled before the next falling edge
    fork
      for (int i = 0; i < codes.size(); i++) begin
        @(posedge clk) #(HOST_DELAY) d = codes[i];
      end
      begin
        @(posedge clk);
        for (int i = 0; i < codes.size(); i++) begin
          @(posedge clk) #(HOST_DELAY);
          expected = masks[i];
          if ({b, t} !== expected) begin
            code_failures++;
            if (code_failures <= 10)
              $display("code %0d: t = %b, b = %b, expected mask %b", codes[i], t, b, expected);
          end
        end
      end
      begin
        @(posedge clk);
        @(posedge clk);
        for (int i = 0; i < codes.size(); i++) begin
          @(negedge clk) #(SETTLED);
          error = (outn - outp) / lsb_volts - levels[i];
          if (error < 0.0) error = -error;
          if (error > worst_error) worst_error = error;
          if (error > tolerance) begin
            level_failures++;
            if (level_failures <= 10)
              $display("code %0d: level %.6f LSB, expected %.6f", codes[i], (outn - outp) / lsb_volts, levels[i]);
          end
        end
      end
    join

    failures = code_failures + level_failures;
    $display("codes = %0d", codes.size());
    $display("code_failures = %0d", code_failures);
    $display("level_failures = %0d", level_failures);
    $display("level_error_lsb = %.3e", worst_error);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
