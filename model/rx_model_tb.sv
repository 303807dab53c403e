`timescale 1ns/1ps

// The channel model calibrated by the sequencer, then one of: a 10 MHz tone at the code it
// holds (+tone), a PRBS-7 pattern (+eye), calibration over a list of diodes (+from +to +points),
// or repeated calibration with decision noise, seeds 1 to N (+calibrations +sigma +cpd)
module rx_model_tb;

  localparam real PI = 3.141592653589793;

  logic        clk = 1'b1;
  logic        rst_n = 1'b0;
  logic        cal_on, az, step, er, lr, ef, lf, sela, selb, join_caps, latch, cal_done;
  logic [30:0] therm;
  logic [4:0]  code;
  logic        comp;
  real         cpd = 2.0e-12;
  real         light = 0.0;
  real         sigma = 0.0;
  int          seed = 0;
  real         out;

  cal_seq sequencer (
    .clk, .rst_n, .cal_en(1'b1), .code_in(5'd0), .comp, .cal_on, .az, .step, .er, .lr, .ef,
    .lf, .sela, .selb, .join_caps, .latch, .therm, .code, .cal_done
  );

  rx_model model (
    .cpd, .offset(0.0), .sigma, .seed, .light, .cal_on, .az, .step, .er, .lr, .ef, .lf, .sela,
    .selb, .join_caps, .latch, .therm, .out, .comp
  );

  always #25 clk = ~clk;

  // Reset released a quarter period after a rising edge, as the transistor benches do
  realtime released_at, released_at_done;

  task automatic calibrate(input real diode);
    cpd = diode;
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #12.5 rst_n = 1'b1;
    released_at = $realtime;
    fork
      wait (cal_done === 1'b1);
      #20000 $fatal(1, "no CAL_DONE within 20 us");
    join_any
    disable fork;
    released_at_done = $realtime;
  endtask

  // PRBS-7 (x^7 + x^6 + 1) at 125 Mb/s between 0 and 2 uA, at the calibrated code. Two patterns
  // settle the channel, then two are written as time, bit sent and OUT.
  task automatic eye(input string file);
    localparam real UI_NS = 8.0;
    logic [6:0] lfsr;
    integer handle;
    logic bit_sent;

    handle = $fopen(file, "w");
    if (handle == 0)
      $fatal(1, "cannot write %s", file);
    lfsr = 7'h7f;
    for (int bit_index = 0; bit_index < 4 * 127; bit_index++) begin
      bit_sent = lfsr[6];
      lfsr = {lfsr[5:0], lfsr[6] ^ lfsr[5]};
      light = bit_sent ? 2.0e-6 : 0.0;
      for (int k = 0; k < 80; k++) begin
        #(UI_NS / 80.0);
        if (bit_index >= 2 * 127)
          $fdisplay(handle, "%.4f %0d %.6e", (bit_index - 2 * 127) * UI_NS + (k + 1) * UI_NS / 80.0,
                    bit_sent, out);
      end
    end
    $fclose(handle);
    light = 0.0;
  endtask

  // 1 uA at 10 MHz for 2 us, the last 1.1 us written as time and OUT
  task automatic tone(input string file);
    integer handle;
    handle = $fopen(file, "w");
    if (handle == 0)
      $fatal(1, "cannot write %s", file);
    for (int k = 0; k < 20000; k++) begin
      light = 1.0e-6 * $sin(2.0 * PI * 10.0e6 * k * 0.1e-9);
      #0.1;
      if (k >= 9000)
        $fdisplay(handle, "%.4e %.9e", k * 0.1e-9, out);
    end
    $fclose(handle);
    light = 0.0;
  endtask

  initial begin
    real from, to, diode, noise;
    int points, calibrations;
    string file;

    if ($value$plusargs("tone=%s", file)) begin
      if (!$value$plusargs("cpd=%f", diode))
        $fatal(1, "no +cpd for the tone");
      calibrate(diode);
      $display("code = %0d", code);
      $display("best_code = %0d", model.best_code());
      $display("cal_time_us = %.4f", (released_at_done - released_at) / 1000.0);
      $display("flatness_db = %.4f", model.flatness_db(code));
      $display("zt_analytic_dbohm = %.4f", 20.0 * $log10(model.zt(code, 10.0e6)));
      tone(file);
    end else if ($value$plusargs("eye=%s", file)) begin
      if (!$value$plusargs("cpd=%f", diode))
        $fatal(1, "no +cpd for the eye");
      calibrate(diode);
      $display("code = %0d", code);
      $display("best_code = %0d", model.best_code());
      eye(file);
    end else if ($value$plusargs("calibrations=%d", calibrations)) begin
      if (!$value$plusargs("cpd=%f", diode) || !$value$plusargs("sigma=%f", noise))
        $fatal(1, "give +cpd and +sigma (V) for the calibrations");
      calibrate(diode);
      $display("best_code = %0d", model.best_code());
      $display("code_without_noise = %0d", code);
      $display("# seed code");
      sigma = noise;
      for (int run = 1; run <= calibrations; run++) begin
        seed = run;
        calibrate(diode);
        $display("%0d %0d", seed, code);
      end
    end else begin
      if (!$value$plusargs("from=%f", from) || !$value$plusargs("to=%f", to)
          || !$value$plusargs("points=%d", points) || points < 2)
        $fatal(1, "give +from, +to and +points (2 or more) in pF");
      $display("# cpd_pf code best_code flatness_db");
      for (int point = 0; point < points; point++) begin
        diode = (from + (to - from) * point / (points - 1)) * 1.0e-12;
        calibrate(diode);
        $display("%.3f %0d %0d %.3f", diode * 1.0e12, code, model.best_code(),
                 model.flatness_db(code));
      end
    end
    $finish;
  end

endmodule
