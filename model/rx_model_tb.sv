`timescale 1ns/1ps

// Calibrates the channel model with the sequencer, then drives a 10 MHz tone at the code it holds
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
  real         out;
  string       tone_file = "model_tone.txt";
  integer      handle;

  cal_seq sequencer (
    .clk, .rst_n, .cal_en(1'b1), .code_in(5'd0), .comp, .cal_on, .az, .step, .er, .lr, .ef,
    .lf, .sela, .selb, .join_caps, .latch, .therm, .code, .cal_done
  );

  rx_model model (
    .cpd, .offset(0.0), .light, .cal_on, .az, .step, .er, .lr, .ef, .lf, .sela, .selb,
    .join_caps, .latch, .therm, .out, .comp
  );

  // 20 MHz, rising edges on whole multiples of 50 ns as in the transistor benches
  always #25 clk = ~clk;

  initial begin
    if (!$value$plusargs("cpd=%f", cpd))
      $fatal(1, "no +cpd given");
    void'($value$plusargs("tone=%s", tone_file));

    // Release a quarter period after a rising edge, as the transistor benches do
    #212.5 rst_n = 1'b1;
    fork
      wait (cal_done === 1'b1);
      #20000 $fatal(1, "no CAL_DONE within 20 us");
    join_any
    disable fork;
    $display("code = %0d", code);
    $display("best_code = %0d", model.best_code());
    $display("cal_time_us = %.4f", ($realtime - 212.5) / 1000.0);
    $display("flatness_db = %.4f", model.flatness_db(code));
    $display("zt_analytic_dbohm = %.4f", 20.0 * $log10(model.zt(code, 10.0e6)));

    // 1 uA tone at 10 MHz; the last 1.1 us are written
    handle = $fopen(tone_file, "w");
    if (handle == 0)
      $fatal(1, "cannot write %s", tone_file);
    for (int k = 0; k < 20000; k++) begin
      light = 1.0e-6 * $sin(2.0 * PI * 10.0e6 * k * 0.1e-9);
      #0.1;
      if (k >= 9000)
        $fdisplay(handle, "%.4e %.9e", k * 0.1e-9, out);
    end
    $fclose(handle);
    $finish;
  end

endmodule
