`timescale 1ns / 1fs

module sinc3_check (
  input logic        clk,
  input logic        reset,
  input logic        bs,
  input logic [21:0] data,
  input logic        valid,
  input logic [21:0] integrator1,
  input logic [21:0] integrator2,
  input logic [21:0] integrator3,
  input logic [21:0] delay1,
  input logic [21:0] delay2,
  input logic [21:0] delay3,
  input logic [6:0]  phase,
  input logic [2:0]  word_count
);

  localparam int LENGTH = 128;
  localparam int TAPS = 3 * LENGTH - 2;
  localparam int LATENCY = 3;
  localparam int FIRST = 1023;
  localparam int DEPTH = 512;
  localparam int REGISTERS = 10;

  int kernel [TAPS];
  logic history [DEPTH];
  int failures = 0;
  int words = 0;
  int unknowns [REGISTERS];
  logic [REGISTERS-1:0] unknown;
  longint edges = 0;
  bit started = 0;

  // three boxcars of 128, convolved
  initial begin : build_kernel
    int pair [2 * LENGTH - 1];
    foreach (pair[i]) pair[i] = 0;
    foreach (kernel[i]) kernel[i] = 0;
    for (int i = 0; i < LENGTH; i++)
      for (int j = 0; j < LENGTH; j++)
        pair[i + j] += 1;
    for (int i = 0; i < 2 * LENGTH - 1; i++)
      for (int j = 0; j < LENGTH; j++)
        kernel[i + j] += pair[i];
  end

  // bits before the last reset release count as zero, as the decimator holds them off
  function automatic longint expected_word(longint newest);
    longint sum = 0;
    for (int k = 0; k < TAPS; k++)
      if (newest - k >= 0 && history[(newest - k) % DEPTH] === 1'b1)
        sum += kernel[k];
    return sum - (longint'(1) << 20);
  endfunction

  // in the order of the testbench's register names
  assign unknown = {$isunknown(valid), $isunknown(data), $isunknown(word_count), $isunknown(phase),
                    $isunknown(delay3), $isunknown(delay2), $isunknown(delay1),
                    $isunknown(integrator3), $isunknown(integrator2), $isunknown(integrator1)};

  initial foreach (unknowns[i]) unknowns[i] = 0;

  // the stimulus changes on the falling edge, so here reset and bs still hold what the last rising edge sampled
  always @(negedge clk) begin
    if (reset === 1'b1)
      started = 1;

    // Icarus takes the else branch of an unknown condition, so a register left without reset need never
    // reach data or valid; every state register is watched for that reason, from the first reset edge on
    if (started)
      foreach (unknowns[i])
        if (unknown[i] !== 1'b0)
          unknowns[i]++;

    if (reset === 1'b1) begin
      edges = 0;
      if (data !== '0 || valid !== 1'b0)
        failures++;
    end else if (started) begin
      history[edges % DEPTH] = bs;
      if (bs !== 1'b0 && bs !== 1'b1)
        failures++;

      if (valid !== (edges >= FIRST && (edges - FIRST) % LENGTH == 0))
        failures++;

      if (valid === 1'b1) begin
        words++;
        if (longint'($signed(data)) != expected_word(edges - LATENCY) || (^data) === 1'bx)
          failures++;
      end

      edges++;
    end
  end

endmodule
