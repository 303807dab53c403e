`timescale 1ns/1ps

// Reset test: every input unknown while RST_N is low, then a calibration run
module cal_seq_reset_tb;
  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic cal_en = 1'bx;
  logic [4:0] code_in = 5'bx;
  logic comp = 1'bx;
  logic cal_on, az, step, er, lr, ef, lf, sela, selb, join_caps, latch, cal_done;
  logic [30:0] therm;
  logic [4:0] code;

  cal_seq dut (.clk, .rst_n, .cal_en, .code_in, .comp, .cal_on, .az, .step, .er, .lr, .ef,
               .lf, .sela, .selb, .join_caps, .latch, .therm, .code, .cal_done);

  always #25 clk = ~clk;

  wire [47:0] outputs = {cal_on, az, step, er, lr, ef, lf, sela, selb, join_caps, latch, therm,
                         code, cal_done};
  int unknown = 0;

  // largest number of unknown output bits seen at any check
  task automatic check();
    int count = 0;
    for (int bit_index = 0; bit_index < 48; bit_index++)
      if ($isunknown(outputs[bit_index])) count++;
    if (count > unknown) unknown = count;
  endtask

  initial begin
    // reset asserted from power-up, before any clock edge
    #1 rst_n = 1'b0;
    #1 check();
    repeat (3) @(posedge clk) #1 check();

    // defined inputs, then the release and a whole calibration
    cal_en = 1'b1;
    code_in = 5'd0;
    comp = 1'b0;
    @(negedge clk) rst_n = 1'b1;
    repeat (112) @(posedge clk) #1 check();

    $display("unknown_after_reset = %0d", unknown);
    $finish;
  end
endmodule
