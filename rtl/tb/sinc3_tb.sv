`timescale 1ns / 1fs

// a macro, since Icarus cannot pass a parameter on into a string parameter
`ifndef PARAMS_FILE
`define PARAMS_FILE "model/nominal.params"
`endif

module sinc3_tb;

  localparam realtime PERIOD = 39.0625ns;
  localparam real FULL_SCALE = 0.3;
  localparam real TONE_HZ = 200e3 * 31 / 2048;
  localparam longint SINE_CYCLES = 60000;
  localparam longint STEP_CYCLES = 8192;
  localparam int STEP_COUNT = 5;
  localparam longint COLD_RESET = 100;
  localparam longint COLD_AGAIN = 30001;

  logic clk = 1'b0;
  logic reset = 1'b1;
  logic cold_reset = 1'b0;
  logic model_bs;
  logic bs = 1'b0;
  real vin = 0.0;
  longint cycle = 0;

  logic [21:0] data, cold_data;
  logic valid, cold_valid;

  always #(PERIOD / 2) clk = ~clk;

  dsm_model #(.PARAMS(`PARAMS_FILE), .SEED(1)) model (.clk, .vin, .bs(model_bs));

  sinc3 dut (.clk, .reset, .bs, .data, .valid);
  sinc3_check dut_check (.clk, .reset, .bs, .data, .valid,
                         .integrator1(dut.integrator1), .integrator2(dut.integrator2), .integrator3(dut.integrator3),
                         .delay1(dut.delay1), .delay2(dut.delay2), .delay3(dut.delay3),
                         .phase(dut.phase), .word_count(dut.words));

  // second decimator on the same bits: no reset for its first cycles, then one at the start and one mid-stream
  sinc3 cold (.clk, .reset(cold_reset), .bs, .data(cold_data), .valid(cold_valid));
  sinc3_check cold_check (.clk, .reset(cold_reset), .bs, .data(cold_data), .valid(cold_valid),
                          .integrator1(cold.integrator1), .integrator2(cold.integrator2),
                          .integrator3(cold.integrator3), .delay1(cold.delay1), .delay2(cold.delay2),
                          .delay3(cold.delay3), .phase(cold.phase), .word_count(cold.words));

  // -6 dBFS tone, then dc steps
  function automatic real input_at(longint n);
    longint step;
    if (n < SINE_CYCLES)
      return 0.5 * FULL_SCALE * $sin(2.0 * 3.14159265358979 * TONE_HZ * n * PERIOD * 1e-9);
    step = (n - SINE_CYCLES) / STEP_CYCLES;
    return 0.4 * FULL_SCALE * ((step < STEP_COUNT ? step : STEP_COUNT - 1) - 2);
  endfunction

  // stimulus on the falling edge, away from the edge that samples it
  always @(negedge clk) begin
    cycle <= cycle + 1;
    bs <= model_bs;
    vin <= input_at(cycle + 1);
    reset <= cycle + 1 < 4;
    cold_reset <= (cycle + 1 >= COLD_RESET && cycle + 1 < COLD_RESET + 2) || cycle + 1 == COLD_AGAIN;
  end

  // in the order of the checker's unknown flags
  string registers [10] = '{"integrator1", "integrator2", "integrator3", "delay1", "delay2", "delay3", "phase",
                            "words", "data", "valid"};
  longint cycles = SINE_CYCLES + STEP_COUNT * STEP_CYCLES;
  int unknowns = 0;

  // +cycles=N cuts the run short, for a quick look at the reset alone
  initial begin
    void'($value$plusargs("cycles=%d", cycles));
    wait (cycle >= cycles);

    foreach (registers[i]) begin
      $display("reset_unknowns.%0s = %0d", registers[i], dut_check.unknowns[i] + cold_check.unknowns[i]);
      unknowns += dut_check.unknowns[i] + cold_check.unknowns[i];
    end
    $display("words = %0d", dut_check.words + cold_check.words);
    $display("failures = %0d", dut_check.failures + cold_check.failures);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
