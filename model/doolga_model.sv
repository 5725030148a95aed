// Doolga real-number model

`timescale 1ns / 1ps

module doolga_model #(
  // coarse groups, fF
  parameter real C_COARSE_ONE_P = 250.1,
  parameter real C_COARSE_ONE_N = 250.1,
  parameter real C_COARSE_SPARE_P = 250.1,
  parameter real C_COARSE_SPARE_N = 250.1,
  parameter real C_COARSE_TWO_P = 500.2,
  parameter real C_COARSE_TWO_N = 500.2,
  parameter real C_COARSE_FOUR_P = 1000.4,
  parameter real C_COARSE_FOUR_N = 1000.4,
  parameter real C_COARSE_SUM_P = 140.0,
  parameter real C_COARSE_SUM_N = 140.0,
  // op-amp input on each summing node, fF
  parameter real C_COARSE_IN = 0.0,

  // fine array, fF
  parameter real C_FINE_A_P = 1213.4,
  parameter real C_FINE_A_N = 1213.4,
  parameter real C_FINE_X0_P = 6.32,
  parameter real C_FINE_X1_P = 12.64,
  parameter real C_FINE_X2_P = 25.28,
  parameter real C_FINE_X3_P = 50.56,
  parameter real C_FINE_X4_P = 101.12,
  parameter real C_FINE_X5_P = 202.24,
  parameter real C_FINE_X0_N = 6.32,
  parameter real C_FINE_X1_N = 12.64,
  parameter real C_FINE_X2_N = 25.28,
  parameter real C_FINE_X3_N = 50.56,
  parameter real C_FINE_X4_N = 101.12,
  parameter real C_FINE_X5_N = 202.24,
  parameter real C_FINE_WIRE_IN_OWN_P = 0.0,
  parameter real C_FINE_WIRE_IN_OTHER_P = 0.0,
  parameter real C_FINE_WIRE_OUT_OWN_P = 0.0,
  parameter real C_FINE_WIRE_OUT_OTHER_P = 0.0,
  parameter real C_FINE_WIRE_IN_OWN_N = 0.0,
  parameter real C_FINE_WIRE_IN_OTHER_N = 0.0,
  parameter real C_FINE_WIRE_OUT_OWN_N = 0.0,
  parameter real C_FINE_WIRE_OUT_OTHER_N = 0.0,
  parameter real C_FINE_SUM_P = 150.0,
  parameter real C_FINE_SUM_N = 150.0,
  parameter real C_FINE_SUM_PN = 0.0,
  // op-amp input on each summing node, fF
  parameter real C_FINE_IN = 0.0,

  // coarse op-amp
  // A_k is the incremental gain at a differential output of (k - 4) * 0.1 V.
  parameter real A_COARSE_0 = 2000.0,
  parameter real A_COARSE_1 = 2000.0,
  parameter real A_COARSE_2 = 2000.0,
  parameter real A_COARSE_3 = 2000.0,
  parameter real A_COARSE_4 = 2000.0,
  parameter real A_COARSE_5 = 2000.0,
  parameter real A_COARSE_6 = 2000.0,
  parameter real A_COARSE_7 = 2000.0,
  parameter real A_COARSE_8 = 2000.0,
  parameter real OFFSET_COARSE = 0.0,
  parameter real TAU_COARSE_NS = 20.0,
  parameter real SLEW_COARSE = 100.0,
  parameter real SWING_DOWN_COARSE = 0.3,
  parameter real SWING_UP_COARSE = 0.3,

  // fine op-amp
  parameter real A_FINE_0 = 1000.0,
  parameter real A_FINE_1 = 1000.0,
  parameter real A_FINE_2 = 1000.0,
  parameter real A_FINE_3 = 1000.0,
  parameter real A_FINE_4 = 1000.0,
  parameter real A_FINE_5 = 1000.0,
  parameter real A_FINE_6 = 1000.0,
  parameter real A_FINE_7 = 1000.0,
  parameter real A_FINE_8 = 1000.0,
  parameter real OFFSET_FINE = 0.0,
  parameter real TAU_FINE_NS = 20.0,
  parameter real SLEW_FINE = 100.0,
  parameter real SWING_DOWN_FINE = 0.3,
  parameter real SWING_UP_FINE = 0.3,

  // bias
  parameter real T_BIAS_NS = 1000.0
) (
  input  logic       clk,
  input  logic       pd,
  input  logic       pre,
  input  logic [7:0] g,
  input  real        vinp,
  input  real        vinn,
  input  real        vcm,
  output real        voutp,
  output real        voutn
);

  // Capacitances are in fF and voltages are deviations from the quiescent levels
  // (VCM on every bottom plate, VCMI on the summing nodes), in V. SLEW_* is the
  // differential output slew rate in V/us. A time constant of 0 means that the
  // held value settles at once, and a slew rate of 0 sets no limit.

  localparam real STEP_NS = 1.0;
  localparam integer GAIN_POINTS = 9;
  localparam real GAIN_SPACING = 0.1;

  // stage and pipeline state
  logic [1:0] coarse_code = 2'd0;
  logic [5:0] fine_code = 6'd0;
  real coarse_target = 0.0, fine_target = 0.0;
  real coarse_target_p = 0.0, coarse_target_n = 0.0;
  real fine_target_p = 0.0, fine_target_n = 0.0;
  real coarse_start = 0.0, fine_start = 0.0;
  logic coarse_valid = 1'b0, fine_valid = 1'b0;
  real release_time = 0.0;
  logic cmfb_preset = 1'b0;
  logic cmfb_warned = 1'b0;

  initial begin
    voutp = 0.0;
    voutn = 0.0;
  end

  // DC input of one op-amp for a differential output
  // The incremental gain is interpolated between its nine points and held past
  // the end ones, and 1/A is integrated from the offset at zero output.
  function automatic real gain_at(input real vod, input real a0, a1, a2, a3, a4, a5, a6, a7, a8);
    real points [0:8];
    real position;
    integer index;
    points[0] = a0; points[1] = a1; points[2] = a2; points[3] = a3; points[4] = a4;
    points[5] = a5; points[6] = a6; points[7] = a7; points[8] = a8;
    position = vod / GAIN_SPACING + 4.0;
    if (position <= 0.0) return points[0];
    if (position >= 8.0) return points[8];
    index = $rtoi(position);
    return points[index] + (position - index) * (points[index + 1] - points[index]);
  endfunction

  function automatic real input_for(input real vod, input real offset, input real a0, a1, a2, a3, a4, a5, a6, a7, a8);
    real sum, step;
    integer k;
    sum = 0.0;
    step = vod / 32.0;
    for (k = 0; k < 32; k = k + 1)
      sum = sum + step / gain_at((k + 0.5) * step, a0, a1, a2, a3, a4, a5, a6, a7, a8);
    return offset + sum;
  endfunction

  function automatic real coarse_input_for(input real vod);
    return input_for(vod, OFFSET_COARSE, A_COARSE_0, A_COARSE_1, A_COARSE_2, A_COARSE_3, A_COARSE_4,
                     A_COARSE_5, A_COARSE_6, A_COARSE_7, A_COARSE_8);
  endfunction

  function automatic real fine_input_for(input real vod);
    return input_for(vod, OFFSET_FINE, A_FINE_0, A_FINE_1, A_FINE_2, A_FINE_3, A_FINE_4,
                     A_FINE_5, A_FINE_6, A_FINE_7, A_FINE_8);
  endfunction

  // Coarse stage in p2: summing-node difference vsn - vsp for a given output.
  // Every unit sampled the input in p1 with the summing nodes at VCMI. The flipping
  // groups now sit on their own side's output. The bottom plates of each other group
  // are shorted P to N, a floating node at (cp*(vin_p+vsp) + cn*(vin_n+vsn))/(cp+cn).
  function automatic real coarse_difference(input logic [1:0] code, input real vin_p, vin_n, vod);
    real cp [0:3];
    real cn [0:3];
    logic flip [0:3];
    real a_p, b_p, rhs_p, a_n, b_n, rhs_n, series, shared, det, vsp, vsn;
    integer k;
    cp[0] = C_COARSE_ONE_P;   cn[0] = C_COARSE_ONE_N;
    cp[1] = C_COARSE_SPARE_P; cn[1] = C_COARSE_SPARE_N;
    cp[2] = C_COARSE_TWO_P;   cn[2] = C_COARSE_TWO_N;
    cp[3] = C_COARSE_FOUR_P;  cn[3] = C_COARSE_FOUR_N;
    flip[0] = (code == 2'd0) || (code == 2'd3);
    flip[1] = (code == 2'd0);
    flip[2] = (code == 2'd0) || (code == 2'd2);
    flip[3] = (code == 2'd0) || (code == 2'd1);

    // charge sampled on each summing node
    rhs_p = -(cp[0] + cp[1] + cp[2] + cp[3]) * vin_p;
    rhs_n = -(cn[0] + cn[1] + cn[2] + cn[3]) * vin_n;
    a_p = C_COARSE_SUM_P + C_COARSE_IN;
    a_n = C_COARSE_SUM_N + C_COARSE_IN;
    b_p = 0.0;
    b_n = 0.0;

    // charge held, group by group
    for (k = 0; k < 4; k = k + 1) begin
      if (flip[k]) begin
        a_p = a_p + cp[k];
        rhs_p = rhs_p + cp[k] * (vod / 2.0);
        a_n = a_n + cn[k];
        rhs_n = rhs_n - cn[k] * (vod / 2.0);
      end else begin
        series = cp[k] * cn[k] / (cp[k] + cn[k]);
        shared = (cp[k] * vin_p + cn[k] * vin_n) / (cp[k] + cn[k]);
        a_p = a_p + series;
        b_p = b_p - series;
        rhs_p = rhs_p + cp[k] * shared;
        a_n = a_n + series;
        b_n = b_n - series;
        rhs_n = rhs_n + cn[k] * shared;
      end
    end

    // solve a_p vsp + b_p vsn = rhs_p, b_n vsp + a_n vsn = rhs_n
    det = a_p * a_n - b_p * b_n;
    vsp = (rhs_p * a_n - b_p * rhs_n) / det;
    vsn = (a_p * rhs_n - b_n * rhs_p) / det;
    return vsn - vsp;
  endfunction

  // Fine stage in p1: summing-node difference vsn - vsp for a given output.
  // In p2 Ca and the selected Cx bits sampled the coarse output with the summing
  // nodes at VCMI. Now Ca sits on its own side's output, the selected bits on the
  // other side's, and the unselected bits stay on VCM in both phases.
  function automatic real fine_difference(input logic [5:0] code, input real vip, vin, vod);
    real x_p, x_n, total_p, total_n, vop, von, rhs_p, rhs_n, det, vsp, vsn;
    x_p = code[0] * C_FINE_X0_P + code[1] * C_FINE_X1_P + code[2] * C_FINE_X2_P
        + code[3] * C_FINE_X3_P + code[4] * C_FINE_X4_P + code[5] * C_FINE_X5_P;
    x_n = code[0] * C_FINE_X0_N + code[1] * C_FINE_X1_N + code[2] * C_FINE_X2_N
        + code[3] * C_FINE_X3_N + code[4] * C_FINE_X4_N + code[5] * C_FINE_X5_N;
    total_p = C_FINE_A_P + C_FINE_X0_P + C_FINE_X1_P + C_FINE_X2_P + C_FINE_X3_P + C_FINE_X4_P + C_FINE_X5_P
            + C_FINE_WIRE_IN_OWN_P + C_FINE_WIRE_IN_OTHER_P + C_FINE_WIRE_OUT_OWN_P + C_FINE_WIRE_OUT_OTHER_P
            + C_FINE_SUM_P + C_FINE_SUM_PN + C_FINE_IN;
    total_n = C_FINE_A_N + C_FINE_X0_N + C_FINE_X1_N + C_FINE_X2_N + C_FINE_X3_N + C_FINE_X4_N + C_FINE_X5_N
            + C_FINE_WIRE_IN_OWN_N + C_FINE_WIRE_IN_OTHER_N + C_FINE_WIRE_OUT_OWN_N + C_FINE_WIRE_OUT_OTHER_N
            + C_FINE_SUM_N + C_FINE_SUM_PN + C_FINE_IN;
    vop = vod / 2.0;
    von = -vod / 2.0;

    // sampled charge, then the held plates moved to the hold side
    rhs_p = -(C_FINE_A_P + x_p + C_FINE_WIRE_IN_OWN_P) * vip - C_FINE_WIRE_IN_OTHER_P * vin
          + (C_FINE_A_P + C_FINE_WIRE_OUT_OWN_P) * vop + (x_p + C_FINE_WIRE_OUT_OTHER_P) * von;
    rhs_n = -(C_FINE_A_N + x_n + C_FINE_WIRE_IN_OWN_N) * vin - C_FINE_WIRE_IN_OTHER_N * vip
          + (C_FINE_A_N + C_FINE_WIRE_OUT_OWN_N) * von + (x_n + C_FINE_WIRE_OUT_OTHER_N) * vop;

    // solve total_p vsp - cpn vsn = rhs_p, -cpn vsp + total_n vsn = rhs_n
    det = total_p * total_n - C_FINE_SUM_PN * C_FINE_SUM_PN;
    vsp = (rhs_p * total_n + C_FINE_SUM_PN * rhs_n) / det;
    vsn = (total_p * rhs_n + C_FINE_SUM_PN * rhs_p) / det;
    return vsn - vsp;
  endfunction

  // Output at which the op-amp's input equals the summing-node difference
  // The residual is nearly linear in vod, so a few Newton steps converge.
  function automatic real residual(input logic fine, input logic [5:0] code, input real vp, vn, vod);
    if (fine) return fine_difference(code, vp, vn, vod) - fine_input_for(vod);
    return coarse_difference(code[1:0], vp, vn, vod) - coarse_input_for(vod);
  endfunction

  function automatic real stage_output(input logic fine, input logic [5:0] code, input real vp, vn);
    real vod, error, slope, delta;
    integer k;
    vod = 0.0;
    delta = 1e-4;
    for (k = 0; k < 8; k = k + 1) begin
      error = residual(fine, code, vp, vn, vod);
      slope = (residual(fine, code, vp, vn, vod + delta) - error) / delta;
      vod = vod - error / slope;
    end
    return vod;
  endfunction

  // Settling from zero (outputs shorted) toward a held value
  // The output slews at the slew rate while the linear step would be faster,
  // then settles exponentially from where the two meet.
  function automatic real settled(input real target, input real elapsed, input real tau, input real slew);
    real rate, size, sign, slewing;
    if (elapsed <= 0.0) return 0.0;
    if (tau <= 0.0) return target;
    size = (target < 0.0) ? -target : target;
    sign = (target < 0.0) ? -1.0 : 1.0;
    rate = slew / 1000.0;
    if (slew <= 0.0 || size <= rate * tau)
      return target * (1.0 - $exp(-elapsed / tau));
    slewing = (size - rate * tau) / rate;
    if (elapsed < slewing) return sign * rate * elapsed;
    return target - sign * rate * tau * $exp(-(elapsed - slewing) / tau);
  endfunction

  function automatic real clip(input real value, input real down, input real up);
    if (value < -down) return -down;
    if (value > up) return up;
    return value;
  endfunction

  function automatic logic biased();
    return (pd === 1'b0) && ($realtime - release_time >= T_BIAS_NS);
  endfunction

  // bias start-up and CMFB preset
  always @(negedge pd) release_time = $realtime;

  always @(posedge pd) cmfb_preset = 1'b0;

  always @(pre or pd or clk)
    if (pre === 1'b1 && biased()) cmfb_preset = 1'b1;

  // end of p1: the coarse stage takes the input and both latch their bits
  always @(negedge clk) begin
    if (biased() && pre === 1'b0 && cmfb_preset) begin
      coarse_code = g[7:6];
      fine_code = g[5:0];
      coarse_target = stage_output(1'b0, {4'b0000, coarse_code}, vinp - vcm, vinn - vcm);
      coarse_target_p = clip(coarse_target / 2.0, SWING_DOWN_COARSE, SWING_UP_COARSE);
      coarse_target_n = clip(-coarse_target / 2.0, SWING_DOWN_COARSE, SWING_UP_COARSE);
      coarse_target = coarse_target_p - coarse_target_n;
      coarse_valid = 1'b1;
    end else begin
      coarse_valid = 1'b0;
    end
    coarse_start = $realtime;
    fine_valid = 1'b0;
  end

  // end of p2: the fine stage takes the coarse output
  always @(posedge clk) begin
    if (coarse_valid && biased() && pre === 1'b0) begin
      fine_target = stage_output(1'b1, fine_code,
                                settled(coarse_target, $realtime - coarse_start, TAU_COARSE_NS, SLEW_COARSE) / 2.0,
                                -settled(coarse_target, $realtime - coarse_start, TAU_COARSE_NS, SLEW_COARSE) / 2.0);
      fine_target_p = clip(fine_target / 2.0, SWING_DOWN_FINE, SWING_UP_FINE);
      fine_target_n = clip(-fine_target / 2.0, SWING_DOWN_FINE, SWING_UP_FINE);
      fine_target = fine_target_p - fine_target_n;
      fine_valid = 1'b1;
    end else begin
      fine_valid = 1'b0;
    end
    fine_start = $realtime;
    coarse_valid = 1'b0;
  end

  // drive the outputs
  // PD and PRE hold them at VCM, the fine op-amp shorts them in p2, and in p1 they
  // settle toward the held value. An op-amp that comes out of power-down without
  // the preset has its CMFB state lost, and its outputs sit at the upper swing edge.
  always begin
    if (pd !== 1'b0 || pre !== 1'b0) begin
      voutp = vcm;
      voutn = vcm;
    end else if (biased() && !cmfb_preset) begin
      if (!cmfb_warned) $display("doolga_model: %0t: running without the CMFB preset", $realtime);
      cmfb_warned = 1'b1;
      voutp = vcm + SWING_UP_FINE;
      voutn = vcm + SWING_UP_FINE;
    end else if (clk === 1'b1 && fine_valid) begin
      voutp = vcm + settled(fine_target, $realtime - fine_start, TAU_FINE_NS, SLEW_FINE) / 2.0;
      voutn = vcm - settled(fine_target, $realtime - fine_start, TAU_FINE_NS, SLEW_FINE) / 2.0;
    end else begin
      voutp = vcm;
      voutn = vcm;
    end
    #(STEP_NS);
  end

endmodule
