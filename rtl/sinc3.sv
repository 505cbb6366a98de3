module sinc3 (
  input  logic        clk,
  input  logic        reset,
  input  logic        bs,
  output logic [21:0] data,
  output logic        valid
);

  // the kernel sums to 2**21, so 22 bits hold every stage modulo 2**22 exactly
  localparam int WIDTH = 22;
  localparam logic [WIDTH-1:0] MIDSCALE = WIDTH'(1) << 20;

  logic [WIDTH-1:0] integrator1, integrator2, integrator3;
  logic [WIDTH-1:0] delay1, delay2, delay3;
  logic [WIDTH-1:0] comb1, comb2, comb3;
  logic [6:0] phase;
  logic [2:0] words;
  logic boundary, settled;

  // combs at the word rate
  assign boundary = phase == 7'd127;
  assign comb1 = integrator3 - delay1;
  assign comb2 = comb1 - delay2;
  assign comb3 = comb2 - delay3;

  // the first seven words after reset are dropped, to let the analog bias settle as well
  assign settled = words == 3'd7;

  always_ff @(posedge clk) begin
    if (reset) begin
      integrator1 <= '0;
      integrator2 <= '0;
      integrator3 <= '0;
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
      phase <= '0;
      words <= '0;
      data <= '0;
      valid <= 1'b0;
    end else begin
      integrator1 <= integrator1 + WIDTH'(bs);
      integrator2 <= integrator2 + integrator1;
      integrator3 <= integrator3 + integrator2;
      phase <= phase + 7'd1;
      valid <= boundary && settled;

      if (boundary) begin
        delay1 <= integrator3;
        delay2 <= comb1;
        delay3 <= comb2;
        data <= comb3 - MIDSCALE;
        if (!settled)
          words <= words + 3'd1;
      end
    end
  end

endmodule
