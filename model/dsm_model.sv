`timescale 1ps/1fs

// The loop in the circuit's own coordinates. v1 and v2 are the differential voltages of the two
// integrators, and each i is the differential current that the blocks push into its integrator's
// node pair, as measured with that pair held: C dv/dt = i.
//
//   i1 = i01 + g1 u + g1q u^2 + g1c u^3 + code d1 (1 + n) - go1 v1 - go1c v1^3
//   i2 = i02 + g2 v1 + g2c v1^3          + code d2 (1 + n) - go2 v2 - go2c v2^3
//
// u is vin plus the white input noise of gm1 and the DAC's sources, and n is the relative noise of the
// full-scale current (white, plus 1/f from a bank of first-order processes a half decade apart), which
// the bitstream multiplies.
//
// The comparator samples v2 on the rising clock edge against its threshold vth, and the retiming
// latch switches both DACs (code = +-1) and BS a fixed delay later.
module dsm_model #(
  parameter string  PARAMS = "",
  parameter integer SEED = 1
) (
  input  logic clk,
  input  real  vin,
  output logic bs
);

  localparam integer COUNT = 25;
  localparam integer POLES = 9;

  real period, steps, vdd, c1, c2;
  real i01, g1, g1q, g1c, d1, go1, go1c;
  real i02, g2, g2c, d2, go2, go2c;
  real vth, cmp_sign, code_bs1, delay, noise_density, chain_white, chain_flicker;

  real v1 = 0.0;
  real v2 = 0.0;
  real code = 0.0;
  real h, sigma, u, i1, i2;
  real white_sigma, pole_sigma, chain = 0.0, flicker = 0.0;
  real pole_state[POLES], pole_decay[POLES], pole_step[POLES];
  integer seed = SEED;
  logic loaded = 1'b0;
  logic decision;

  initial bs = 1'b0;

  // parameter file
  initial begin : read_parameters
    integer file, found, status;
    string line;
    reg [8*16-1:0] name;
    real value;
    bit [COUNT-1:0] seen;

    seen = '0;
    file = $fopen(PARAMS, "r");
    if (file == 0) $fatal(1, "dsm_model: cannot open parameter file '%s'", PARAMS);
    while (!$feof(file)) begin
      line = "";
      status = $fgets(line, file);
      if (status == 0) continue;
      if (line.len() > 0 && line[line.len() - 1] == "\n") line = line.substr(0, line.len() - 2);
      if (line.len() == 0 || line[0] == "#") continue;
      name = 0;
      found = $sscanf(line, "%s %f", name, value);
      if (found != 2) $fatal(1, "dsm_model: garbled line '%s' in %s", line, PARAMS);
      case (name)
        "period":        begin period = value;        seen[0] = 1; end
        "steps":         begin steps = value;         seen[1] = 1; end
        "vdd":           begin vdd = value;           seen[2] = 1; end
        "c1":            begin c1 = value;            seen[3] = 1; end
        "c2":            begin c2 = value;            seen[4] = 1; end
        "i01":           begin i01 = value;           seen[5] = 1; end
        "g1":            begin g1 = value;            seen[6] = 1; end
        "g1q":           begin g1q = value;           seen[7] = 1; end
        "g1c":           begin g1c = value;           seen[8] = 1; end
        "d1":            begin d1 = value;            seen[9] = 1; end
        "go1":           begin go1 = value;           seen[10] = 1; end
        "go1c":          begin go1c = value;          seen[11] = 1; end
        "i02":           begin i02 = value;           seen[12] = 1; end
        "g2":            begin g2 = value;            seen[13] = 1; end
        "g2c":           begin g2c = value;           seen[14] = 1; end
        "d2":            begin d2 = value;            seen[15] = 1; end
        "go2":           begin go2 = value;           seen[16] = 1; end
        "go2c":          begin go2c = value;          seen[17] = 1; end
        "vth":           begin vth = value;           seen[18] = 1; end
        "cmp_sign":      begin cmp_sign = value;      seen[19] = 1; end
        "code_bs1":      begin code_bs1 = value;      seen[20] = 1; end
        "delay":         begin delay = value;         seen[21] = 1; end
        "noise_density": begin noise_density = value; seen[22] = 1; end
        "chain_white":   begin chain_white = value;   seen[23] = 1; end
        "chain_flicker": begin chain_flicker = value; seen[24] = 1; end
        default: $fatal(1, "dsm_model: unknown parameter '%s' in %s", name, PARAMS);
      endcase
    end
    $fclose(file);
    if (seen != '1) $fatal(1, "dsm_model: %s lacks parameters (found mask %b)", PARAMS, seen);
    if (period <= 0 || steps < 4 || c1 <= 0 || c2 <= 0 || delay < 0 || delay >= period || noise_density < 0 ||
        chain_white < 0 || chain_flicker < 0)
      $fatal(1, "dsm_model: a parameter in %s is out of its range", PARAMS);

    // white input noise of the given density up to half the step rate
    h = period / $rtoi(steps);
    sigma = noise_density * $sqrt(0.5 / h);
    white_sigma = chain_white * $sqrt(0.5 / h);

    // poles from 100 Hz to 1 MHz, scaled to the flicker power between 1 and 100 kHz
    begin : poles
      real band, corner;
      band = 0.0;
      for (int k = 0; k < POLES; k++) begin
        corner = 100.0 * 10.0 ** (0.5 * k);
        band += 2.0 / 3.14159265358979 * ($atan(100.0e3 / corner) - $atan(1.0e3 / corner));
        pole_decay[k] = $exp(-2.0 * 3.14159265358979 * corner * period);
        pole_state[k] = 0.0;
      end
      pole_sigma = chain_flicker / $sqrt(band);
      for (int k = 0; k < POLES; k++) pole_step[k] = pole_sigma * $sqrt(1.0 - pole_decay[k] ** 2);
    end
    code = -code_bs1;
    loaded = 1'b1;
  end

  function automatic real limited(input real v, input real limit);
    return v > limit ? limit : (v < -limit ? -limit : v);
  endfunction

  // loop filter, forward Euler at steps points a clock period; neither integrator can swing
  // beyond the supply
  initial begin
    wait (loaded);
    forever begin
      #(h * 1e12);
      u = vin + sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
      chain = flicker + white_sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
      i1 = i01 + g1 * u + g1q * u * u + g1c * u * u * u + code * d1 * (1.0 + chain) - go1 * v1 - go1c * v1 * v1 * v1;
      i2 = i02 + g2 * v1 + g2c * v1 * v1 * v1 + code * d2 * (1.0 + chain) - go2 * v2 - go2c * v2 * v2 * v2;
      v1 = limited(v1 + h * i1 / c1, vdd);
      v2 = limited(v2 + h * i2 / c2, vdd);
    end
  end

  // comparator and retiming latch; the flicker bank moves once a cycle
  always @(posedge clk) begin
    if (loaded) begin
      flicker = 0.0;
      for (int k = 0; k < POLES; k++) begin
        pole_state[k] = pole_decay[k] * pole_state[k] + pole_step[k] * $dist_normal(seed, 0, 1000000) / 1.0e6;
        flicker += pole_state[k];
      end
      decision = cmp_sign * (v2 - vth) > 0;
      code <= #(delay * 1e12) (decision ? code_bs1 : -code_bs1);
      bs <= #(delay * 1e12) decision;
    end
  end

endmodule
