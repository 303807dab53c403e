`timescale 1ns/1ps

// Flat ports of cal_seq for ngspice's d_cosim through Icarus Verilog. Bit i of
// each vector is node i of the matching d_cosim list (ascending ranges), and
// the shim passes at most 32 bits per port, so the outputs are split in two.
module cal_seq_cosim (
  input  logic [0:8]  in_bits,
  output logic [0:31] out_a,
  output logic [0:15] out_b
);

  logic        cal_on, az, step, er, lr, ef, lf, sela, selb, join_caps, latch;
  logic [30:0] therm;
  logic [4:0]  code;
  logic        cal_done;

  cal_seq sequencer (
    .clk       (in_bits[0]),
    .rst_n     (in_bits[1]),
    .cal_en    (in_bits[2]),
    .code_in   ({in_bits[7], in_bits[6], in_bits[5], in_bits[4], in_bits[3]}),
    .comp      (in_bits[8]),
    .cal_on    (cal_on),
    .az        (az),
    .step      (step),
    .er        (er),
    .lr        (lr),
    .ef        (ef),
    .lf        (lf),
    .sela      (sela),
    .selb      (selb),
    .join_caps (join_caps),
    .latch     (latch),
    .therm     (therm),
    .code      (code),
    .cal_done  (cal_done)
  );

  // Node order of the d_cosim output list: 11 controls, T0 to T30, CODE0 to CODE4, CAL_DONE
  logic [0:47] out_bits;

  always_comb begin
    out_bits[0:10] = {cal_on, az, step, er, lr, ef, lf, sela, selb, join_caps, latch};
    for (int k = 0; k < 31; k++)
      out_bits[11 + k] = therm[k];
    for (int k = 0; k < 5; k++)
      out_bits[42 + k] = code[k];
    out_bits[47] = cal_done;
  end

  assign out_a = out_bits[0:31];
  assign out_b = out_bits[32:47];

endmodule
