// code record played through the tubsteer model

`timescale 1ps / 1fs

module tubsteer_tb;

  localparam int UNARY = 15;
  localparam int BINARY = 6;
  localparam int CODES = 1 << 10;

  logic clk = 0;
  logic [UNARY-1:0] t = 0;
  logic [BINARY-1:0] b = 0;
  real outp, outn;

  tubsteer_model #(.UNARY(UNARY), .BINARY(BINARY)) dut (.clk(clk), .t(t), .b(b), .outp(outp), .outn(outn));

  real period, first_edge, data_delay, window_start, window_stop;
  int codes[$];

  // the decoder's outputs for a code: thermometer of the top four bits, the rest binary
  function automatic logic [UNARY-1:0] thermometer(int code);
    return (1 << (code >> BINARY)) - 1;
  endfunction

  task automatic drive(int code);
    t = thermometer(code);
    b = code[BINARY-1:0];
  endtask

  task automatic read_record(input string path);
    int fd, count, code;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "tb: cannot open record %s", path);
    count = $fscanf(fd, "%f %f %f %f %f\n", period, first_edge, data_delay, window_start, window_stop);
    if (count != 5) $fatal(1, "tb: %s must start with period, first edge, data delay and window", path);
    while (!$feof(fd)) begin
      count = $fscanf(fd, "%d\n", code);
      if (count == -1) break;
      if (count != 1 || code < 0 || code >= CODES) $fatal(1, "tb: bad code in %s", path);
      codes.push_back(code);
    end
    $fclose(fd);
    if (codes.size() < 2) $fatal(1, "tb: %s holds fewer than two codes", path);
    if (data_delay <= 0.0 || data_delay >= period / 2) $fatal(1, "tb: the latch inputs must change while clk is high");
  endtask

  // clock: rising edges at first_edge + i period, the latches take their inputs at the falling edges
  initial begin
    string parameters, record, out;
    int fd;
    if (!$value$plusargs("parameters=%s", parameters)) $fatal(1, "tb: +parameters= is missing");
    if (!$value$plusargs("record=%s", record)) $fatal(1, "tb: +record= is missing");
    if (!$value$plusargs("out=%s", out)) $fatal(1, "tb: +out= is missing");
    read_record(record);
    dut.load_parameters(parameters);
    drive(codes[0]);
    dut.start({b, t});

    fork
      begin
        #(first_edge * 1e12) clk = 1;
        forever #(period / 2 * 1e12) clk = ~clk;
      end
      begin
        // code i reaches the latch inputs data_delay after rising edge i
        for (int i = 1; i < codes.size(); i++) begin
          #((first_edge + i * period + data_delay - $realtime * 1e-12) * 1e12) drive(codes[i]);
        end
      end
      begin
        fd = $fopen(out, "w");
        if (fd == 0) $fatal(1, "tb: cannot write %s", out);
        #((window_start - period) * 1e12);
        $fwrite(fd, "%.6e %.9e\n", $realtime * 1e-12, outn - outp);
        forever begin
          @(dut.sampled);
          $fwrite(fd, "%.6e %.9e\n", $realtime * 1e-12, outn - outp);
        end
      end
      begin
        // the model stops stepping while nothing moves, so the record ends on its own time
        #((window_stop + period) * 1e12);
        $fwrite(fd, "%.6e %.9e\n", $realtime * 1e-12, outn - outp);
        $fclose(fd);
        $finish;
      end
    join
  end

endmodule
