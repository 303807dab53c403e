`timescale 1ns/1ps

// Start-up calibration of the equalizer's C_eq bank. RST_N resets it at once,
// and its release reaches the sequencer through a two-flop synchronizer. With
// CAL_EN high, the sequencer then powers up the calibration blocks, auto-zeroes
// the comparator and runs a 5-bit successive approximation, one step-and-compare
// trial for each of bits 4 to 2 and two summed trials for each of bits 1 and 0.
// It holds the result with CAL_DONE until the next reset, while with CAL_EN low
// the code simply follows CODE_IN.
module cal_seq (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cal_en,
  input  logic [4:0]  code_in,
  input  logic        comp,
  output logic        cal_on,
  output logic        az,
  output logic        step,
  output logic        er,
  output logic        lr,
  output logic        ef,
  output logic        lf,
  output logic        sela,
  output logic        selb,
  output logic        join_caps,
  output logic        latch,
  output logic [30:0] therm,
  output logic [4:0]  code,
  output logic        cal_done
);

  localparam logic [4:0] POWER_UP_LAST = 5'd5;
  localparam logic [4:0] AUTO_ZERO_LAST = 5'd3;
  localparam logic [4:0] SHORT_TRIAL_LAST = 5'd12;
  localparam logic [4:0] LONG_TRIAL_LAST = 5'd23;
  localparam logic [4:0] RESET_CODE = 5'd16;

  typedef enum logic [2:0] {
    START, PIN, POWER_UP, AUTO_ZERO, TRIAL, FINISH, DONE
  } phase_t;

  logic [1:0]  reset_sync;
  logic        rst_sync_n;
  phase_t      phase, phase_next;
  logic [4:0]  slot, slot_next;
  logic [2:0]  bit_index, bit_next;
  logic [4:0]  result, result_next;

  function automatic logic [30:0] thermometer(input logic [4:0] value);
    for (int k = 0; k < 31; k++)
      thermometer[k] = (value > 5'(k));
  endfunction

  function automatic logic [4:0] trial_last(input logic [2:0] index);
    return (index < 3'd2) ? LONG_TRIAL_LAST : SHORT_TRIAL_LAST;
  endfunction

  // Phase and slot counters
  always_comb begin
    phase_next = phase;
    slot_next = slot + 5'd1;
    bit_next = bit_index;
    result_next = result;

    case (phase)
      START: begin
        if (cal_en)
          phase_next = POWER_UP;
        else
          phase_next = PIN;
        slot_next = '0;
      end

      POWER_UP:
        if (slot == POWER_UP_LAST) begin
          phase_next = AUTO_ZERO;
          slot_next = '0;
        end

      AUTO_ZERO:
        if (slot == AUTO_ZERO_LAST) begin
          phase_next = TRIAL;
          slot_next = '0;
          bit_next = 3'd4;
        end

      // The comparator is read on the edge that ends the trial's last slot.
      TRIAL:
        if (slot == trial_last(bit_index)) begin
          if (comp)
            result_next = result | (5'd1 << bit_index);
          slot_next = '0;
          if (bit_index == 3'd0)
            phase_next = FINISH;
          else
            bit_next = bit_index - 3'd1;
        end

      FINISH: begin
        phase_next = DONE;
        slot_next = '0;
      end

      default:
        slot_next = '0;
    endcase
  end

  // Output decode of the next state
  logic        in_trial, long_trial;
  logic        window_a, window_b, in_window;
  logic [4:0]  last_next, half_slot;
  logic [4:0]  code_next;

  always_comb begin
    in_trial = (phase_next == TRIAL);
    long_trial = (bit_next < 3'd2);
    last_next = trial_last(bit_next);

    window_a = in_trial && slot_next >= 2 && slot_next <= 10;
    window_b = in_trial && long_trial && slot_next >= 13 && slot_next <= 21;
    in_window = window_a || window_b;
    half_slot = window_b ? slot_next - 5'd13 : slot_next - 5'd2;

    case (phase_next)
      PIN:      code_next = code_in;
      TRIAL:    code_next = result_next | (5'd1 << bit_next);
      FINISH:   code_next = result_next;
      DONE:     code_next = code;
      default:  code_next = RESET_CODE;
    endcase
  end

  // Reset synchronizer
  // The sequencer leaves reset on the second rising edge after RST_N rises, so
  // RST_N may be released at any clock phase. A release that races an edge is
  // taken by that edge or the next one and delays the whole schedule by at most
  // one cycle.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign rst_sync_n = reset_sync[1];

  // Registers
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      phase <= START;
      slot <= '0;
      bit_index <= '0;
      result <= '0;
      cal_on <= 1'b0;
      az <= 1'b0;
      step <= 1'b0;
      er <= 1'b0;
      lr <= 1'b0;
      ef <= 1'b0;
      lf <= 1'b0;
      sela <= 1'b0;
      selb <= 1'b0;
      join_caps <= 1'b0;
      latch <= 1'b0;
      code <= RESET_CODE;
      therm <= thermometer(RESET_CODE);
      cal_done <= 1'b0;
    end else begin
      phase <= phase_next;
      slot <= slot_next;
      bit_index <= bit_next;
      result <= result_next;

      cal_on <= (phase_next == POWER_UP) || (phase_next == AUTO_ZERO) || in_trial;
      az <= (phase_next == AUTO_ZERO);

      step <= in_window && half_slot <= 4;
      er <= in_window && half_slot == 0;
      lr <= in_window && half_slot >= 1 && half_slot <= 3;
      ef <= in_window && half_slot == 5;
      lf <= in_window && half_slot >= 6 && half_slot <= 8;
      sela <= window_a;
      selb <= long_trial ? window_b : window_a;
      join_caps <= in_trial && slot_next >= last_next - 5'd1;
      latch <= in_trial && slot_next == last_next;

      code <= code_next;
      therm <= thermometer(code_next);
      cal_done <= (phase_next == PIN) || (phase_next == DONE);
    end
  end

endmodule
