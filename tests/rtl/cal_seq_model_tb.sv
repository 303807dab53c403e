`timescale 1ns/1ps

// Self-checking bench of the sequencer around the channel model. Each case sets a diode and a
// comparator offset, releases reset and follows the calibration cycle by cycle: the controls
// against the schedule's table, the trial codes against the decisions, and the final code
// against the model's own flattest code.
module cal_seq_model_tb;

  logic        clk = 1'b1;
  logic        rst_n = 1'b0;
  logic        cal_on, az, step, er, lr, ef, lf, sela, selb, join_caps, latch, cal_done;
  logic [30:0] therm;
  logic [4:0]  code;
  logic        comp;
  real         cpd = 2.0e-12;
  real         offset = 0.0;
  real         out;

  cal_seq dut (
    .clk, .rst_n, .cal_en(1'b1), .code_in(5'd0), .comp, .cal_on, .az, .step, .er, .lr, .ef,
    .lf, .sela, .selb, .join_caps, .latch, .therm, .code, .cal_done
  );

  rx_model model (
    .cpd, .offset, .sigma(0.0), .seed(0), .light(0.0), .cal_on, .az, .step, .er, .lr, .ef, .lf,
    .sela, .selb, .join_caps, .latch, .therm, .out, .comp
  );

  always #25 clk = ~clk;

  int failures = 0;
  int cases = 0;

  // Schedule table, cycle 0 being the first with CAL_ON high
  int trial_start [5] = '{10, 23, 36, 49, 73};
  localparam int CAL_ON_CYCLES = 97;
  localparam int DONE_CYCLE = 98;

  function automatic bit between(input int value, input int low, input int high);
    return value >= low && value <= high;
  endfunction

  // Trial under way in a cycle, -1 outside the trials
  function automatic int trial_in(input int cycle);
    for (int t = 0; t < 5; t++)
      if (between(cycle - trial_start[t], 0, (t < 3) ? 12 : 23))
        return t;
    return -1;
  endfunction

  // Controls in the order cal_on az step er lr ef lf sela selb join latch
  function automatic logic [10:0] expected_controls(input int cycle);
    logic [10:0] e;
    e = '0;
    e[10] = cycle < CAL_ON_CYCLES;
    e[9] = between(cycle, 6, 9);
    for (int t = 0; t < 5; t++) begin
      int c, last;
      c = cycle - trial_start[t];
      last = (t < 3) ? 12 : 23;
      if (between(c, 0, last)) begin
        e[8] = between(c, 2, 6) || (t >= 3 && between(c, 13, 17));
        e[7] = c == 2 || (t >= 3 && c == 13);
        e[6] = between(c, 3, 5) || (t >= 3 && between(c, 14, 16));
        e[5] = c == 7 || (t >= 3 && c == 18);
        e[4] = between(c, 8, 10) || (t >= 3 && between(c, 19, 21));
        e[3] = between(c, 2, 10);
        e[2] = (t < 3) ? between(c, 2, 10) : between(c, 13, 21);
        e[1] = between(c, last - 1, last);
        e[0] = c == last;
      end
    end
    return e;
  endfunction

  task automatic fail(input string name, input string message);
    failures++;
    $display("FAIL %s: %s", name, message);
  endtask

  // One calibration from reset release, followed at each falling edge
  task automatic calibrate(input real diode, input real comparator_offset);
    string name;
    int cycle, trial, decided, expected_code, best, errors;
    logic [10:0] controls, expected;
    logic comp_at_latch;

    cpd = diode;
    offset = comparator_offset;
    name = $sformatf("cpd %.2f pF, offset %+.0f uV", diode * 1e12, comparator_offset * 1e6);
    cases++;
    errors = 0;

    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #12.5 rst_n = 1'b1;

    // Wait for CAL_ON, at most 4 cycles
    cycle = -1;
    for (int k = 0; k < 4 && cycle < 0; k++) begin
      @(negedge clk);
      if (cal_on === 1'b1)
        cycle = 0;
    end
    if (cycle < 0) begin
      fail(name, "CAL_ON did not rise within 4 cycles of the release");
      return;
    end

    decided = 0;
    for (cycle = 0; cycle <= DONE_CYCLE + 2; cycle++) begin
      if (cycle > 0)
        @(negedge clk);
      controls = {cal_on, az, step, er, lr, ef, lf, sela, selb, join_caps, latch};
      expected = expected_controls(cycle);
      trial = trial_in(cycle);
      if ((^{controls, therm, code, cal_done}) === 1'bx) begin
        if (errors++ == 0)
          fail(name, $sformatf("unknown output in cycle %0d", cycle));
        continue;
      end
      if (controls !== expected) begin
        if (errors++ == 0)
          fail(name, $sformatf("controls %b in cycle %0d, expected %b", controls, cycle, expected));
      end

      // The trial code is the decisions so far plus the trial's bit
      expected_code = (trial >= 0) ? (decided | (1 << (4 - trial))) : (cycle < DONE_CYCLE - 1 ? 16 : decided);
      if (code !== 5'(expected_code) || $countones(therm) != expected_code) begin
        if (errors++ == 0)
          fail(name, $sformatf("code %0d (thermometer %0d) in cycle %0d, expected %0d",
                               code, $countones(therm), cycle, expected_code));
      end
      if (cal_done !== (cycle >= DONE_CYCLE)) begin
        if (errors++ == 0)
          fail(name, $sformatf("CAL_DONE %b in cycle %0d", cal_done, cycle));
      end

      // The sequencer reads COMP on the edge that ends the LATCH cycle
      if (latch === 1'b1) begin
        comp_at_latch = comp;
        if (comp_at_latch === 1'b1)
          decided = decided | (1 << (4 - trial));
      end
    end

    best = model.best_code();
    if (code > best + 1 || code + 1 < best) begin
      errors++;
      fail(name, $sformatf("final code %0d, the model's flattest code is %0d", code, best));
    end
    if (errors == 0)
      $display("PASS %s: code %0d, flattest %0d", name, code, best);
  endtask

  real diodes_at_limits [2] = '{0.52e-12, 2.0e-12};
  real offsets [3] = '{-150.0e-6, 0.0, 150.0e-6};
  real spread [7] = '{0.4e-12, 0.7e-12, 1.0e-12, 1.3e-12, 1.6e-12, 1.9e-12, 2.2e-12};

  initial begin
    // Both diodes at the comparator's offset limits, then a spread of diodes
    foreach (diodes_at_limits[i])
      foreach (offsets[j])
        calibrate(diodes_at_limits[i], offsets[j]);
    foreach (spread[i])
      calibrate(spread[i], 0.0);

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
