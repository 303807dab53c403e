`timescale 1ns/1ps

// Real-number model of the receiver channel at one corner, with its calibration path.
// The photocurrent and the step source's current meet at IN, where C_T (the diode and C_IN)
// sees R_H in series with V_B's node, R_V parallel to C_V. IN then passes A1, the
// equalizer's zero and poles and the buffer's closed-loop poles, each a section in s stepped
// every STEP_NS by the bilinear transform. Before the input section, the DC-restore loop
// sinks the average photocurrent (a low-pass at F_HP) above its offset I_OS, so that in steady
// light IN sees I_OS plus the photocurrent through s / (s + 2 pi F_HP). The average holds
// while CAL_ON is high, and in the dark the sink is off. The sampler holds OUT early and late
// after each edge of STEP, JOIN averages the holds, and LATCH compares P - M with the
// comparator's offset and a Gaussian draw of the decision noise. DC levels, the noise
// elsewhere and the level servo, which is held during calibration, are left out.
module rx_model import rx_params::*; #(
  parameter real STEP_NS = 0.1
) (
  input  real         cpd,
  input  real         offset,
  input  real         sigma,
  input  int          seed,
  input  real         light,
  input  logic        cal_on,
  input  logic        az,
  input  logic        step,
  input  logic        er,
  input  logic        lr,
  input  logic        ef,
  input  logic        lf,
  input  logic        sela,
  input  logic        selb,
  input  logic        join_caps,
  input  logic        latch,
  input  logic [30:0] therm,
  output real         out,
  output logic        comp
);

  localparam real PI = 3.141592653589793;
  localparam real DT = STEP_NS * 1.0e-9;

  // Photodiode transit-time roll-off, as the bench diode has it
  function automatic real f_diode();
    return (cpd > 1.0e-12) ? 240.0e6 : 480.0e6;
  endfunction

  // Input section, (R_DC + s R_H TAU_V) / (1 + s input_d1() + s^2 input_d2())
  localparam real TAU_V = R_V * C_V;
  localparam real R_DC = R_H + R_V;

  function automatic real c_t();
    return cpd + C_IN;
  endfunction

  function automatic real input_d1();
    return TAU_V + c_t() * R_DC;
  endfunction

  function automatic real input_d2();
    return c_t() * R_H * TAU_V;
  endfunction

  // Equalizer
  function automatic real c_eq(input int code);
    return C_SRC + C_PAR + C_MIN * RATIO ** code;
  endfunction

  function automatic real tau_zero(input int code);
    return R_EQ * c_eq(code);
  endfunction

  // Section in s with the bilinear transform, y = H(s) x
  function automatic real section(input real n0, n1, n2, d0, d1, d2,
                                  input real x0, x1, x2, y1, y2);
    real k, b0, b1, b2, a0, a1, a2;
    k = 2.0 / DT;
    b0 = n0 + n1 * k + n2 * k * k;
    b1 = 2.0 * n0 - 2.0 * n2 * k * k;
    b2 = n0 - n1 * k + n2 * k * k;
    a0 = d0 + d1 * k + d2 * k * k;
    a1 = 2.0 * d0 - 2.0 * d2 * k * k;
    a2 = d0 - d1 * k + d2 * k * k;
    return (b0 * x0 + b1 * x1 + b2 * x2 - a1 * y1 - a2 * y2) / a0;
  endfunction

  // |N(jw)| for N = n0 + n1 s + n2 s^2
  function automatic real magnitude(input real n0, n1, n2, f);
    real w;
    w = 2.0 * PI * f;
    return $hypot(n0 - n2 * w * w, n1 * w);
  endfunction

  // Transimpedance |OUT / I_photo| at code and frequency, in Ohm
  function automatic real zt(input int code, input real f);
    real tz, diode, input_node, lna, equalizer, buffer;
    tz = tau_zero(code);
    diode = 1.0 / magnitude(1.0, 1.0 / (2.0 * PI * f_diode()), 0.0, f);
    input_node = magnitude(R_DC, R_H * TAU_V, 0.0, f) / magnitude(1.0, input_d1(), input_d2(), f);
    lna = A1 / magnitude(1.0, TAU_1, 0.0, f);
    equalizer = A2 * magnitude(1.0, tz, 0.0, f)
              / magnitude(1.0, tz / G_EQ + TAU_2, tz * TAU_2 / G_EQ, f);
    buffer = A3 / magnitude(1.0, B3_1, B3_2, f);
    return diode * input_node * lna * equalizer * buffer;
  endfunction

  // Largest deviation from the 10 MHz gain over 200 kHz to 40 MHz, 40 points a decade
  function automatic real flatness_db(input int code);
    real reference, worst, deviation, f;
    reference = 20.0 * $log10(zt(code, 10.0e6));
    worst = 0.0;
    for (int point = 0; point <= 92; point++) begin
      f = 200.0e3 * 10.0 ** (point / 40.0);
      if (f > 40.0e6)
        f = 40.0e6;
      deviation = 20.0 * $log10(zt(code, f)) - reference;
      if (deviation < 0.0)
        deviation = -deviation;
      if (deviation > worst)
        worst = deviation;
    end
    return worst;
  endfunction

  // Flattest of the 32 codes, the lower code on a tie
  function automatic int best_code();
    int best;
    best = 0;
    for (int code = 1; code < 32; code++)
      if (flatness_db(code) < flatness_db(best))
        best = code;
    return best;
  endfunction

  // Signal path, one step every STEP_NS
  int  code;
  real i_light [0:2], average [0:2], i_in [0:2], v_in [0:2], n1 [0:2], n2 [0:2], v_out [0:2];
  real light_in [0:2];
  real tz, sink;

  initial begin
    for (int k = 0; k < 3; k++) begin
      light_in[k] = 0.0; i_light[k] = 0.0; average[k] = 0.0; i_in[k] = 0.0;
      v_in[k] = 0.0; n1[k] = 0.0; n2[k] = 0.0; v_out[k] = 0.0;
    end
    out = 0.0;
  end

  always #(STEP_NS) begin
    code = $countones(therm);
    tz = tau_zero(code);
    for (int k = 2; k > 0; k--) begin
      light_in[k] = light_in[k - 1];
      i_light[k] = i_light[k - 1];
      average[k] = average[k - 1];
      i_in[k] = i_in[k - 1];
      v_in[k] = v_in[k - 1];
      n1[k] = n1[k - 1];
      n2[k] = n2[k - 1];
      v_out[k] = v_out[k - 1];
    end

    light_in[0] = light;
    i_light[0] = section(1.0, 0.0, 0.0, 1.0, 1.0 / (2.0 * PI * f_diode()), 0.0,
                         light_in[0], light_in[1], light_in[2], i_light[1], i_light[2]);

    // DC restore
    if (cal_on === 1'b1)
      average[0] = average[1];
    else
      average[0] = section(1.0, 0.0, 0.0, 1.0, 1.0 / (2.0 * PI * F_HP), 0.0,
                           i_light[0], i_light[1], i_light[2], average[1], average[2]);
    sink = (average[0] > I_OS) ? average[0] - I_OS : 0.0;

    i_in[0] = i_light[0] - sink + ((cal_on === 1'b1 && step === 1'b1) ? I_STEP : 0.0);
    v_in[0] = section(R_DC, R_H * TAU_V, 0.0, 1.0, input_d1(), input_d2(),
                      i_in[0], i_in[1], i_in[2], v_in[1], v_in[2]);
    n1[0] = section(-A1, 0.0, 0.0, 1.0, TAU_1, 0.0,
                    v_in[0], v_in[1], v_in[2], n1[1], n1[2]);
    n2[0] = section(-A2, -A2 * tz, 0.0, 1.0, tz / G_EQ + TAU_2, tz * TAU_2 / G_EQ,
                    n1[0], n1[1], n1[2], n2[1], n2[2]);
    v_out[0] = section(A3, 0.0, 0.0, 1.0, B3_1, B3_2,
                       n2[0], n2[1], n2[2], v_out[1], v_out[2]);
    out = v_out[0];
  end

  // Sampler: holds 0 to 3 are early-rise, late-rise, early-fall and late-fall, on sets A and B.
  // An early hold times itself from its control's edge: the averaging resistor is bypassed
  // for the first 5 ns, then OUT is averaged for 10 ns and held. A late hold averages through a
  // slower RC, because it tracks for 150 ns.
  localparam real HOLD_TAU_NS = 6.0;
  localparam real LATE_TAU_NS = 12.0;
  localparam real EARLY_START_NS = 5.0;
  localparam real EARLY_END_NS = 15.0;

  real  hold [0:1][0:3];
  real  early_age [0:1];
  logic er_seen, ef_seen;
  real  p, m;

  initial begin
    for (int set = 0; set < 2; set++) begin
      for (int k = 0; k < 4; k++)
        hold[set][k] = 0.0;
      early_age[set] = 1.0e9;
    end
    er_seen = 1'b0;
    ef_seen = 1'b0;
    p = 0.0;
    m = 0.0;
    comp = 1'b0;
  end

  function automatic real track(input real held, input real value, input real tau_ns);
    return held + (value - held) * STEP_NS / tau_ns;
  endfunction

  always #(STEP_NS) begin
    for (int set = 0; set < 2; set++) begin
      logic selected;
      selected = (set == 0) ? (sela === 1'b1) : (selb === 1'b1);
      if (selected) begin
        // Early holds: rise (0) on ER, fall (2) on EF
        if (er === 1'b1 && !er_seen || ef === 1'b1 && !ef_seen)
          early_age[set] = 0.0;
        else
          early_age[set] += STEP_NS;
        if (early_age[set] < EARLY_END_NS) begin
          int slot;
          slot = (er === 1'b1) ? 0 : 2;
          if (early_age[set] < EARLY_START_NS)
            hold[set][slot] = out;
          else
            hold[set][slot] = track(hold[set][slot], out, HOLD_TAU_NS);
        end

        // Late holds track while their control is high
        if (lr === 1'b1)
          hold[set][1] = track(hold[set][1], out, LATE_TAU_NS);
        if (lf === 1'b1)
          hold[set][3] = track(hold[set][3], out, LATE_TAU_NS);
      end
    end
    er_seen = (er === 1'b1);
    ef_seen = (ef === 1'b1);

    // JOIN shares late-rise with early-fall (P) and early-rise with late-fall (M)
    if (join_caps === 1'b1) begin
      p = (hold[0][1] + hold[0][2] + hold[1][1] + hold[1][2]) / 4.0;
      m = (hold[0][0] + hold[0][3] + hold[1][0] + hold[1][3]) / 4.0;
    end
  end

  // Decision on LATCH's rising edge, held until the next one, with noise of rms SIGMA (V).
  // The draws restart from SEED when CAL_ON rises, so that every calibration can be repeated
  // from its seed alone. $dist_normal takes integer moments, so it draws in millionths of sigma.
  int  noise_state;
  real noise;

  always @(posedge cal_on)
    noise_state = seed;

  always @(posedge latch) begin
    noise = sigma * $dist_normal(noise_state, 0, 1000000) / 1.0e6;
    comp <= #1 (p - m + offset + noise > 0.0);
  end

endmodule
