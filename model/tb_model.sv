`timescale 1ps/1fs

// runs the model for +cycles= clock periods with vin = dc + amplitude sin(2 pi freq t) and writes
// BS, one character a cycle: the decision of that cycle's rising edge, read at the end of the cycle as
// the transistor benches read it three quarters of the way through
module tb_model;

  string params, record;
  real period, dc, amplitude, freq, t;
  integer cycles, seed, steps, file;

  logic clk = 1'b0;
  real vin = 0.0;
  logic bs;

  dsm_model #(.PARAMS(`PARAMS), .SEED(`SEED)) dut (.clk(clk), .vin(vin), .bs(bs));

  initial begin
    if (!$value$plusargs("period=%f", period)) $fatal(1, "tb_model: +period= missing");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "tb_model: +cycles= missing");
    if (!$value$plusargs("out=%s", record)) $fatal(1, "tb_model: +out= missing");
    if (!$value$plusargs("dc=%f", dc)) dc = 0.0;
    if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
    if (!$value$plusargs("freq=%f", freq)) freq = 0.0;
    steps = 64;
    file = $fopen(record, "w");
    if (file == 0) $fatal(1, "tb_model: cannot write %s", record);
  end

  // input, updated at 64 points a period
  initial begin
    #1;
    forever begin
      t = $realtime * 1e-12;
      vin = dc + amplitude * $sin(2.0 * 3.14159265358979 * freq * t);
      #(period * 1e12 / steps);
    end
  end

  // clock, first rising edge at 5.25 ns as in the transistor benches
  initial begin
    #1;
    #(5.25e-9 * 1e12);
    repeat (cycles) begin
      clk = 1'b1;
      #(period * 1e12 / 2);
      clk = 1'b0;
      #(period * 1e12 / 2);
      $fwrite(file, "%0d", bs);
    end
    $fwrite(file, "\n");
    $fclose(file);
    $display("tb_model: %0d cycles", cycles);
    $finish;
  end

endmodule
