`timescale 1ps/1fs

// The loop in the circuit's own coordinates. v1 and v2 are the differential voltages of the two
// integrators, and each i is the differential current that the blocks push into its integrator's
// node pair, as measured with that pair held: C dv/dt = i.
//
//   i1 = i01 + g1 u + g1q u^2 + g1c u^3 + g1quartic u^4 + g1quintic u^5 + g1sextic u^6 + g1septic u^7
//        + code d1 (1 + n)
//        - (go1 v1 + go1q v1^2 + go1c v1^3 + go1quartic v1^4 + go1quintic v1^5 + go1sextic v1^6 + go1septic v1^7)
//
//   i2 = i02 + g2 v1 + g2q v1^2 + g2c v1^3 + g2quartic v1^4 + g2quintic v1^5 + g2sextic v1^6 + g2septic v1^7
//        + code d2 (1 + n)
//        - (go2 v2 + go2q v2^2 + go2c v2^3 + go2quartic v2^4 + go2quintic v2^5 + go2sextic v2^6 + go2septic v2^7)
//
// Each polynomial was fitted over |u| <= u_limit, |v1| <= v1_limit or |v2| <= v2_limit. Beyond its limit a
// transfer runs on along its tangent at the limit, because a 7th-order fit swings wildly outside its range.
//
// u is vin plus the white input noise of gm1 and the DAC's sources, and n is the relative noise of the
// full-scale current (white, plus 1/f from a bank of first-order processes a half decade apart), which
// the bitstream multiplies.
//
// The comparator samples v2 on the rising clock edge against its threshold vth, and the retiming
// latch switches BS and each DAC's code (+-1) a delay later. The delay of each DAC is its equivalent
// step time, the instant of an ideal step that carries the same charge as the drawn edge, and it
// differs between a change to the BS = 1 code (rise) and to the BS = 0 code (fall). The driver of one
// switch is a stage deeper than the other's, so every transition loses the same charge whatever its
// direction, and the transition density, which falls with the input's magnitude, makes an even-order
// error. The code enters each step as its mean over the step, so that sub-step delays keep their charge.
module dsm_model #(
  parameter string  PARAMS = "",
  parameter integer SEED = 1
) (
  input  logic clk,
  input  real  vin,
  output logic bs
);

  localparam integer COUNT = 50;
  localparam integer POLES = 9;

  real period, steps, vdd, c1, c2, u_limit, v1_limit, v2_limit;
  real i01, g1, g1q, g1c, g1quartic, g1quintic, g1sextic, g1septic, d1;
  real go1, go1q, go1c, go1quartic, go1quintic, go1sextic, go1septic;
  real i02, g2, g2q, g2c, g2quartic, g2quintic, g2sextic, g2septic, d2;
  real go2, go2q, go2c, go2quartic, go2quintic, go2sextic, go2septic;
  real vth, cmp_sign, code_bs1, delay_rise, delay_fall, delay2_rise, delay2_fall;
  real noise_density, chain_white, chain_flicker;

  real v1 = 0.0;
  real v2 = 0.0;
  real code1 = 0.0, next1 = 0.0, switch1 = 0.0, mean1;
  real code2 = 0.0, next2 = 0.0, switch2 = 0.0, mean2;
  real now, edge_time;
  real h, sigma, u, i1, i2, held_u, held_v1, held_v2;
  real gm1_below, gm1_above, go1_below, go1_above, gm2_below, gm2_above, go2_below, go2_above;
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
        "u_limit":       begin u_limit = value;       seen[5] = 1; end
        "v1_limit":      begin v1_limit = value;      seen[6] = 1; end
        "v2_limit":      begin v2_limit = value;      seen[7] = 1; end
        "i01":           begin i01 = value;           seen[8] = 1; end
        "g1":            begin g1 = value;            seen[9] = 1; end
        "g1q":           begin g1q = value;           seen[10] = 1; end
        "g1c":           begin g1c = value;           seen[11] = 1; end
        "g1quartic":     begin g1quartic = value;     seen[12] = 1; end
        "g1quintic":     begin g1quintic = value;     seen[13] = 1; end
        "g1sextic":      begin g1sextic = value;      seen[14] = 1; end
        "g1septic":      begin g1septic = value;      seen[15] = 1; end
        "d1":            begin d1 = value;            seen[16] = 1; end
        "go1":           begin go1 = value;           seen[17] = 1; end
        "go1q":          begin go1q = value;          seen[18] = 1; end
        "go1c":          begin go1c = value;          seen[19] = 1; end
        "go1quartic":    begin go1quartic = value;    seen[20] = 1; end
        "go1quintic":    begin go1quintic = value;    seen[21] = 1; end
        "go1sextic":     begin go1sextic = value;     seen[22] = 1; end
        "go1septic":     begin go1septic = value;     seen[23] = 1; end
        "i02":           begin i02 = value;           seen[24] = 1; end
        "g2":            begin g2 = value;            seen[25] = 1; end
        "g2q":           begin g2q = value;           seen[26] = 1; end
        "g2c":           begin g2c = value;           seen[27] = 1; end
        "g2quartic":     begin g2quartic = value;     seen[28] = 1; end
        "g2quintic":     begin g2quintic = value;     seen[29] = 1; end
        "g2sextic":      begin g2sextic = value;      seen[30] = 1; end
        "g2septic":      begin g2septic = value;      seen[31] = 1; end
        "d2":            begin d2 = value;            seen[32] = 1; end
        "go2":           begin go2 = value;           seen[33] = 1; end
        "go2q":          begin go2q = value;          seen[34] = 1; end
        "go2c":          begin go2c = value;          seen[35] = 1; end
        "go2quartic":    begin go2quartic = value;    seen[36] = 1; end
        "go2quintic":    begin go2quintic = value;    seen[37] = 1; end
        "go2sextic":     begin go2sextic = value;     seen[38] = 1; end
        "go2septic":     begin go2septic = value;     seen[39] = 1; end
        "vth":           begin vth = value;           seen[40] = 1; end
        "cmp_sign":      begin cmp_sign = value;      seen[41] = 1; end
        "code_bs1":      begin code_bs1 = value;      seen[42] = 1; end
        "delay_rise":    begin delay_rise = value;    seen[43] = 1; end
        "delay_fall":    begin delay_fall = value;    seen[44] = 1; end
        "delay2_rise":   begin delay2_rise = value;   seen[45] = 1; end
        "delay2_fall":   begin delay2_fall = value;   seen[46] = 1; end
        "noise_density": begin noise_density = value; seen[47] = 1; end
        "chain_white":   begin chain_white = value;   seen[48] = 1; end
        "chain_flicker": begin chain_flicker = value; seen[49] = 1; end
        default: $fatal(1, "dsm_model: unknown parameter '%s' in %s", name, PARAMS);
      endcase
    end
    $fclose(file);
    if (seen != '1) $fatal(1, "dsm_model: %s lacks parameters (found mask %b)", PARAMS, seen);
    if (period <= 0 || steps < 4 || c1 <= 0 || c2 <= 0 || u_limit <= 0 || v1_limit <= 0 || v2_limit <= 0 ||
        delay_rise < 0 || delay_rise >= period / 2 || delay_fall < 0 || delay_fall >= period / 2 ||
        delay2_rise < 0 || delay2_rise >= period / 2 || delay2_fall < 0 || delay2_fall >= period / 2 ||
        noise_density < 0 || chain_white < 0 || chain_flicker < 0)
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

    // tangents at the limits of the fits
    gm1_below = slope_at(-u_limit, g1, g1q, g1c, g1quartic, g1quintic, g1sextic, g1septic);
    gm1_above = slope_at(u_limit, g1, g1q, g1c, g1quartic, g1quintic, g1sextic, g1septic);
    go1_below = slope_at(-v1_limit, go1, go1q, go1c, go1quartic, go1quintic, go1sextic, go1septic);
    go1_above = slope_at(v1_limit, go1, go1q, go1c, go1quartic, go1quintic, go1sextic, go1septic);
    gm2_below = slope_at(-v1_limit, g2, g2q, g2c, g2quartic, g2quintic, g2sextic, g2septic);
    gm2_above = slope_at(v1_limit, g2, g2q, g2c, g2quartic, g2quintic, g2sextic, g2septic);
    go2_below = slope_at(-v2_limit, go2, go2q, go2c, go2quartic, go2quintic, go2sextic, go2septic);
    go2_above = slope_at(v2_limit, go2, go2q, go2c, go2quartic, go2quintic, go2sextic, go2septic);

    code1 = -code_bs1;
    next1 = code1;
    code2 = code1;
    next2 = code1;
    loaded = 1'b1;
  end

  function automatic real limited(input real v, input real limit);
    return v > limit ? limit : (v < -limit ? -limit : v);
  endfunction

  // share of the step from t to t + h that lies after a switching instant
  function automatic real after_switch(input real t, input real instant);
    real share;
    share = (t + h - instant) / h;
    return share > 1.0 ? 1.0 : (share < 0.0 ? 0.0 : share);
  endfunction

  // slope of a fitted polynomial, for its tangents at the limits
  function automatic real slope_at(input real x, input real p1, input real p2, input real p3, input real p4,
                                   input real p5, input real p6, input real p7);
    return p1 + x * (2.0 * p2 + x * (3.0 * p3 + x * (4.0 * p4 + x * (5.0 * p5 + x * (6.0 * p6 + x * 7.0 * p7)))));
  endfunction

  // loop filter, forward Euler at steps points a clock period; neither integrator can swing
  // beyond the supply
  initial begin
    wait (loaded);
    forever begin
      #(h * 1e12);
      now = $realtime * 1e-12;
      mean1 = code1 + (next1 - code1) * after_switch(now, switch1);
      mean2 = code2 + (next2 - code2) * after_switch(now, switch2);
      if (now + h >= switch1) code1 = next1;
      if (now + h >= switch2) code2 = next2;
      u = vin + sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
      chain = flicker + white_sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;

      // polynomials inside the fitted ranges, tangents beyond them
      held_u = limited(u, u_limit);
      held_v1 = limited(v1, v1_limit);
      held_v2 = limited(v2, v2_limit);
      i1 = i01 + held_u * (g1 + held_u * (g1q + held_u * (g1c + held_u * (g1quartic + held_u * (g1quintic +
           held_u * (g1sextic + held_u * g1septic)))))) + (u - held_u) * (u > 0 ? gm1_above : gm1_below)
           + mean1 * d1 * (1.0 + chain)
           - held_v1 * (go1 + held_v1 * (go1q + held_v1 * (go1c + held_v1 * (go1quartic + held_v1 * (go1quintic +
           held_v1 * (go1sextic + held_v1 * go1septic)))))) - (v1 - held_v1) * (v1 > 0 ? go1_above : go1_below);
      i2 = i02 + held_v1 * (g2 + held_v1 * (g2q + held_v1 * (g2c + held_v1 * (g2quartic + held_v1 * (g2quintic +
           held_v1 * (g2sextic + held_v1 * g2septic)))))) + (v1 - held_v1) * (v1 > 0 ? gm2_above : gm2_below)
           + mean2 * d2 * (1.0 + chain)
           - held_v2 * (go2 + held_v2 * (go2q + held_v2 * (go2c + held_v2 * (go2quartic + held_v2 * (go2quintic +
           held_v2 * (go2sextic + held_v2 * go2septic)))))) - (v2 - held_v2) * (v2 > 0 ? go2_above : go2_below);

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
      edge_time = $realtime * 1e-12;
      next1 = decision ? code_bs1 : -code_bs1;
      next2 = next1;
      switch1 = edge_time + (decision ? delay_rise : delay_fall);
      switch2 = edge_time + (decision ? delay2_rise : delay2_fall);
      bs <= #((decision ? delay_rise : delay_fall) * 1e12) decision;
    end
  end

endmodule
