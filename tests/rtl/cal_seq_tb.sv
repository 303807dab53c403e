`timescale 1ns/1ps

// Self-checking testbench of cal_seq against a comparator with a hidden null
module cal_seq_tb;

  localparam int CAL_CYCLES = 101;
  localparam int HOLD_CYCLES = 20;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        cal_en = 1'b0;
  logic [4:0]  code_in = 5'd0;
  logic        comp;
  logic        cal_on, az, step, er, lr, ef, lf, sela, selb, join_caps, latch;
  logic [30:0] therm;
  logic [4:0]  code;
  logic        cal_done;

  cal_seq dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .cal_en    (cal_en),
    .code_in   (code_in),
    .comp      (comp),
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

  // 20 MHz clock
  always #25 clk = ~clk;

  // Comparator model
  // It answers only while LATCH is high and is unknown otherwise, so a read
  // outside the last slot of a trial loses the decision.
  real null_level = 0.0;
  assign #2 comp = latch ? (real'(code) <= null_level) : 1'bx;

  int passed = 0;
  int failed = 0;
  int errors = 0;

  task automatic report(input string name);
    if (errors == 0) begin
      passed++;
      $display("PASS %s", name);
    end else begin
      failed++;
      $display("FAIL %s (%0d errors)", name, errors);
    end
    errors = 0;
  endtask

  task automatic error(input string message);
    errors++;
    if (errors <= 10)
      $display("  error at %0t ns: %s", $time, message);
  endtask

  function automatic logic [30:0] thermometer(input int value);
    logic [30:0] cells;
    for (int k = 0; k < 31; k++)
      cells[k] = (value > k);
    return cells;
  endfunction

  function automatic logic [10:0] controls();
    return {cal_on, az, step, er, lr, ef, lf, sela, selb, join_caps, latch};
  endfunction

  function automatic string control_names(input logic [10:0] bits);
    string names[11] = '{"cal_on", "az", "step", "er", "lr", "ef", "lf",
                         "sela", "selb", "join", "latch"};
    string text = "";
    for (int i = 0; i < 11; i++)
      if (bits[10 - i])
        text = {text, " ", names[i]};
    return text;
  endfunction

  task automatic check_known();
    logic [47:0] outputs;
    outputs = {controls(), therm, code, cal_done};
    if ((^outputs) === 1'bx)
      error($sformatf("unknown output: controls %b therm %b code %b cal_done %b",
                      controls(), therm, code, cal_done));
  endtask

  task automatic check_reset_values();
    check_known();
    if (code !== 5'd16)
      error($sformatf("code %0d in reset, expected 16", code));
    if (therm !== thermometer(16))
      error($sformatf("therm %h in reset", therm));
    if (controls() !== '0)
      error($sformatf("controls high in reset:%s", control_names(controls())));
    if (cal_done !== 1'b0)
      error("cal_done high in reset");
  endtask

  // Expected schedule of one calibration cycle
  // Cycle 0 starts at the first rising edge after reset release. The outputs
  // keep their reset values over cycles 0 and 1, while the release passes the
  // reset synchronizer.
  typedef struct packed {
    logic [10:0] controls;
    logic [4:0]  code;
    logic        done;
  } expectation_t;

  function automatic bit between(input int value, input int low, input int high);
    return value >= low && value <= high;
  endfunction

  function automatic expectation_t expected_at(input int cycle, input real level);
    int trial_start[5] = '{12, 25, 38, 51, 75};
    expectation_t e;
    int decided = 0;
    logic cal_on_e, az_e, step_e, er_e, lr_e, ef_e, lf_e, sela_e, selb_e, join_e, latch_e;

    {cal_on_e, az_e, step_e, er_e, lr_e, ef_e, lf_e, sela_e, selb_e, join_e, latch_e} = '0;
    e.code = 5'd16;
    e.done = 1'b0;

    cal_on_e = between(cycle, 2, 98);
    az_e = between(cycle, 8, 11);

    for (int t = 0; t < 5; t++) begin
      int bit_number = 4 - t;
      int trial_code = decided | (1 << bit_number);
      int c = cycle - trial_start[t];
      if (t < 3 && between(c, 0, 12)) begin
        e.code = trial_code[4:0];
        step_e = between(c, 2, 6);
        er_e = c == 2;
        lr_e = between(c, 3, 5);
        ef_e = c == 7;
        lf_e = between(c, 8, 10);
        sela_e = between(c, 2, 10);
        selb_e = between(c, 2, 10);
        join_e = between(c, 11, 12);
        latch_e = c == 12;
      end else if (t >= 3 && between(c, 0, 23)) begin
        e.code = trial_code[4:0];
        step_e = between(c, 2, 6) || between(c, 13, 17);
        er_e = c == 2 || c == 13;
        lr_e = between(c, 3, 5) || between(c, 14, 16);
        ef_e = c == 7 || c == 18;
        lf_e = between(c, 8, 10) || between(c, 19, 21);
        sela_e = between(c, 2, 10);
        selb_e = between(c, 13, 21);
        join_e = between(c, 22, 23);
        latch_e = c == 23;
      end
      if (real'(trial_code) <= level)
        decided = trial_code;
    end

    if (cycle >= 99)
      e.code = 5'(decided);
    e.done = cycle >= 100;
    e.controls = {cal_on_e, az_e, step_e, er_e, lr_e, ef_e, lf_e,
                  sela_e, selb_e, join_e, latch_e};
    return e;
  endfunction

  // Reset with the clock running, released mid-cycle
  task automatic apply_reset(input logic calibrate);
    @(negedge clk);
    #5 rst_n = 1'b0;
    #1 check_reset_values();
    cal_en = calibrate;
    repeat (3) @(posedge clk);
    #3 check_reset_values();
    @(negedge clk);
    #5 rst_n = 1'b1;
  endtask

  // One calibration, checked cycle by cycle
  task automatic run_calibration(input real level, input string name);
    int floor_code;
    int expected_final;
    logic [10:0] high;
    int done_cycle = -1;
    int high_count[11] = '{0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0};
    int expected_count[11] = '{97, 4, 35, 7, 21, 7, 21, 45, 45, 10, 5};
    expectation_t e;

    null_level = level;
    floor_code = (level < 0.0) ? 0 : (level >= 31.0) ? 31 : int'($floor(level));
    expected_final = floor_code;
    apply_reset(1'b1);

    for (int cycle = 0; cycle < CAL_CYCLES + HOLD_CYCLES; cycle++) begin
      @(posedge clk);
      #10;
      e = expected_at(cycle, level);
      check_known();
      if (controls() !== e.controls)
        error($sformatf("cycle %0d: high%s, expected%s", cycle,
                        control_names(controls()), control_names(e.controls)));
      if (code !== e.code)
        error($sformatf("cycle %0d: code %0d, expected %0d", cycle, code, e.code));
      if (therm !== thermometer(code))
        error($sformatf("cycle %0d: therm %h does not match code %0d", cycle, therm, code));
      if (cal_done === 1'b1 && done_cycle < 0)
        done_cycle = cycle;
      if (cal_done !== e.done)
        error($sformatf("cycle %0d: cal_done %b, expected %b", cycle, cal_done, e.done));
      high = controls();
      for (int i = 0; i < 11; i++)
        high_count[i] += high[10 - i];
    end

    if (code !== expected_final[4:0])
      error($sformatf("final code %0d, expected %0d", code, expected_final));
    if (done_cycle + 1 != CAL_CYCLES)
      error($sformatf("cal_done rose at edge %0d after release, expected %0d",
                      done_cycle + 1, CAL_CYCLES));
    for (int i = 0; i < 11; i++)
      if (high_count[i] != expected_count[i])
        error($sformatf("%s high for %0d cycles, expected %0d",
                        control_names(11'b1 << (10 - i)), high_count[i], expected_count[i]));

    report($sformatf("%s: null %0.2f, code %0d, cal_done at edge %0d", name, level, code,
                     done_cycle + 1));
  endtask

  // Pin mode
  task automatic run_pin_mode();
    int values[12] = '{0, 31, 16, 1, 30, 15, 17, 5, 21, 10, 26, 3};

    code_in = 5'd9;
    apply_reset(1'b0);

    for (int cycle = 0; cycle < 3; cycle++) begin
      @(posedge clk);
      #10;
      check_known();
      if (cal_done !== (cycle == 2))
        error($sformatf("cycle %0d: cal_done %b in pin mode", cycle, cal_done));
      if (code !== ((cycle == 2) ? 5'd9 : 5'd16))
        error($sformatf("cycle %0d: code %0d in pin mode", cycle, code));
    end

    foreach (values[i]) begin
      code_in = values[i][4:0];
      @(posedge clk);
      #10;
      check_known();
      if (code !== values[i][4:0])
        error($sformatf("code %0d, expected %0d from the pins", code, values[i]));
      if (therm !== thermometer(values[i]))
        error($sformatf("therm %h for code %0d", therm, values[i]));
      if (controls() !== '0)
        error($sformatf("controls high in pin mode:%s", control_names(controls())));
      if (cal_done !== 1'b1)
        error("cal_done low in pin mode");
    end

    report("pin mode follows code_in");
  endtask

  // Reset in the middle of a calibration
  task automatic run_abort();
    null_level = 16.0;
    apply_reset(1'b1);
    repeat (40) @(posedge clk);
    #20 rst_n = 1'b0;
    #1 check_reset_values();
    #20 rst_n = 1'b1;
    report("asynchronous reset during calibration");
  endtask

  // Reset release at one clock phase
  // Cycle 0 is the first rising edge at or after the release. A release between
  // edges must start the schedule on time, and one exactly at an edge may be
  // taken one cycle later. Icarus has no setup check, so the edge cases are
  // races: a write from the process that the edge wakes, a delay that ends on
  // the edge, and a nonblocking write at the edge.
  task automatic release_once(input int delay_ps, input bit nonblocking, input real level,
                              output int shift);
    expectation_t trace[CAL_CYCLES + HOLD_CYCLES];
    expectation_t seen, e;
    realtime first_edge;
    bit on_edge;
    int first_on = -1;
    string name;

    if (nonblocking)
      name = "nonblocking release at an edge";
    else
      name = $sformatf("release %0d ps after an edge", delay_ps);
    on_edge = nonblocking || delay_ps == 0 || delay_ps == 50000;
    null_level = level;
    cal_en = 1'b1;
    rst_n = 1'b0;
    repeat (3) @(posedge clk);

    first_edge = $realtime + ((delay_ps == 0) ? 0.0 : 50.0);
    if (nonblocking) begin
      rst_n <= 1'b1;
    end else begin
      if (delay_ps > 0)
        #(delay_ps / 1000.0);
      rst_n = 1'b1;
    end

    for (int cycle = 0; cycle < $size(trace); cycle++) begin
      #(first_edge + 50.0 * cycle + 10.0 - $realtime);
      check_known();
      trace[cycle] = {controls(), code, cal_done};
      if (first_on < 0 && cal_on === 1'b1)
        first_on = cycle;
    end

    shift = first_on - 2;
    if (first_on < 0 || shift < 0 || shift > (on_edge ? 1 : 0)) begin
      error($sformatf("%s: cal_on rose at cycle %0d", name, first_on));
      return;
    end
    foreach (trace[cycle]) begin
      seen = trace[cycle];
      e = expected_at(cycle - shift, level);
      if (seen !== e)
        error($sformatf("%s: cycle %0d: high%s, code %0d, cal_done %b, expected high%s, code %0d, cal_done %b",
                        name, cycle, control_names(seen.controls), seen.code, seen.done,
                        control_names(e.controls), e.code, e.done));
    end
  endtask

  // Reset release swept over one clock period
  task automatic run_release_sweep(input real level);
    int near_edge[9] = '{1, 2, 5, 49500, 49900, 49990, 49995, 49998, 49999};
    int delays[60];
    int shift;
    int shift_count[2] = '{0, 0};

    foreach (delays[i])
      delays[i] = (i <= 50) ? 1000 * i : near_edge[i - 51];

    foreach (delays[i]) begin
      release_once(delays[i], 1'b0, level, shift);
      if (shift == 0 || shift == 1)
        shift_count[shift]++;
    end
    release_once(0, 1'b1, level, shift);
    if (shift == 0 || shift == 1)
      shift_count[shift]++;

    report($sformatf("reset release at %0d clock phases: %0d on time, %0d one cycle late",
                     $size(delays) + 1, shift_count[0], shift_count[1]));
  endtask

  initial begin
    // Power-on reset before the first clock edge
    #3 rst_n = 1'b0;
    #1 check_reset_values();
    #30 check_reset_values();
    #10 rst_n = 1'b1;
    report("reset values and no unknown outputs");

    run_calibration(0.0, "null at code 0");
    run_calibration(15.0, "null at code 15");
    run_calibration(16.0, "null at code 16");
    run_calibration(30.0, "null at code 30");
    run_calibration(31.0, "null at code 31");
    run_calibration(7.6, "null between codes 7 and 8");
    run_calibration(21.3, "null between codes 21 and 22");
    run_calibration(-0.5, "null below code 0");
    run_pin_mode();
    run_abort();
    run_calibration(11.0, "null at code 11 after an aborted run");
    run_release_sweep(21.3);

    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
