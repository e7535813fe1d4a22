// Self-checking testbench of the control logic on the kit cells' functional models
`timescale 1ns / 1ps

module jasecho_ctrl_tb;

  localparam int Outputs = 12;
  localparam int StepLimit = 100_000;  // ns of simulated time
  localparam int EventLimit = 100_000;  // output changes, to catch a zero-delay loop
  localparam realtime Tolerance = 0.5;

  // release delays of circuits/release.spice at ff_hot and sf_cold
  localparam realtime FastDelay = 24.0;
  localparam realtime SlowDelay = 49.0;

  // No initial values: the reset test needs every net unknown at the start.
  logic reset, gain1, gain0, test_en;
  logic tia_late, s2d_late;
  logic pga_rst, pga_rst_b, tia_rst, tia_rst_b, s2d_rst, s2d_rst_b;
  logic test, test_b, sel12, sel12_b, sel6, sel6_b;

  int failures = 0;
  int unknown_outputs = 0;
  bit reset_test_done = 0;
  bit watch_pairs = 0;
  int events = 0;

  jasecho_ctrl dut (.*);

  // Analog release delays, as transport delays on both edges
  realtime release_delays[2] = '{FastDelay, SlowDelay};
  realtime tia_delay = FastDelay;
  realtime s2d_delay = FastDelay;

  always @(pga_rst) tia_late <= #(tia_delay) pga_rst;
  always @(tia_rst) s2d_late <= #(s2d_delay) tia_rst;

  wire [Outputs-1:0] outputs = {pga_rst, pga_rst_b, tia_rst, tia_rst_b, s2d_rst, s2d_rst_b,
                                test, test_b, sel12, sel12_b, sel6, sel6_b};

  // Edge times of the switch drives
  realtime pga_close, tia_close, s2d_close, pga_close_b, tia_close_b, s2d_close_b;
  realtime pga_open, tia_open, s2d_open, pga_open_b, tia_open_b, s2d_open_b;

  always @(posedge pga_rst) pga_close = $realtime;
  always @(posedge tia_rst) tia_close = $realtime;
  always @(posedge s2d_rst) s2d_close = $realtime;
  always @(negedge pga_rst_b) pga_close_b = $realtime;
  always @(negedge tia_rst_b) tia_close_b = $realtime;
  always @(negedge s2d_rst_b) s2d_close_b = $realtime;
  always @(negedge pga_rst) pga_open = $realtime;
  always @(negedge tia_rst) tia_open = $realtime;
  always @(negedge s2d_rst) s2d_open = $realtime;
  always @(posedge pga_rst_b) pga_open_b = $realtime;
  always @(posedge tia_rst_b) tia_open_b = $realtime;
  always @(posedge s2d_rst_b) s2d_open_b = $realtime;

  // Run-away guards
  always @(outputs) begin
    events++;
    if (events == EventLimit) stop("more output changes than the event limit");
  end

  initial begin
    #(StepLimit);
    stop("step limit reached");
  end

  task automatic report();
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", reset_test_done ? unknown_outputs : Outputs);
  endtask

  // Icarus does not end a zero-delay loop on $fatal, so the runner ends the simulation when it
  // reads the first line below. Flush it out to reach the runner.
  task automatic stop(input string why);
    $display("simulation stopped at %t: %s", $realtime, why);
    failures++;
    report();
    $fflush();
    $fatal(1, "logic bench did not finish");
  endtask

  // Checks
  task automatic check(input string what, input logic actual, input logic expected);
    if (actual !== expected) begin
      failures++;
      $display("FAIL at %t: %s is %b, expected %b", $realtime, what, actual, expected);
    end
  endtask

  task automatic check_time(input string what, input realtime actual, input realtime expected);
    if (actual < expected - Tolerance || actual > expected + Tolerance) begin
      failures++;
      $display("FAIL at %t: %s at %0.2f ns, expected %0.2f ns", $realtime, what, actual,
               expected);
    end
  endtask

  // Cf bank thermometer, written out as a table
  function automatic logic [1:0] selects(input logic [1:0] gain);
    case (gain)
      2'b00:   return 2'b11;  // 6 dB
      2'b01:   return 2'b10;  // 12 dB
      default: return 2'b00;  // 18 dB
    endcase
  endfunction

  task automatic check_mode(input logic [2:0] mode, input string when);
    logic [1:0] expected;
    expected = selects(mode[2:1]);
    check({when, ": sel12"}, sel12, expected[1]);
    check({when, ": sel12_b"}, sel12_b, ~expected[1]);
    check({when, ": sel6"}, sel6, expected[0]);
    check({when, ": sel6_b"}, sel6_b, ~expected[0]);
    check({when, ": test"}, test, mode[0]);
    check({when, ": test_b"}, test_b, ~mode[0]);
  endtask

  task automatic check_switches(input logic closed, input string when);
    check({when, ": pga_rst"}, pga_rst, closed);
    check({when, ": pga_rst_b"}, pga_rst_b, ~closed);
    check({when, ": tia_rst"}, tia_rst, closed);
    check({when, ": tia_rst_b"}, tia_rst_b, ~closed);
    check({when, ": s2d_rst"}, s2d_rst, closed);
    check({when, ": s2d_rst_b"}, s2d_rst_b, ~closed);
  endtask

  task automatic count_unknown(inout logic [Outputs-1:0] seen);
    for (int i = 0; i < Outputs; i++)
      if ($isunknown(outputs[i])) seen[i] = 1'b1;
  endtask

  task automatic set_mode(input logic [2:0] mode);
    {gain1, gain0, test_en} = mode;
  endtask

  // Every switch closes on the reset pin's rising edge, without waiting for the late inputs.
  // A switch that was still closed, as in a reset during the release, has no edge to time.
  task automatic assert_reset(input logic [2:0] mode, input string when);
    realtime rise;
    logic [2:0] closed;
    closed = {pga_rst === 1'b1, tia_rst === 1'b1, s2d_rst === 1'b1};
    set_mode(mode);
    reset = 1'b1;
    rise = $realtime;
    #10;
    check_switches(1'b1, when);
    if (!closed[2]) begin
      check_time({when, ": pga_rst closing"}, pga_close, rise);
      check_time({when, ": pga_rst_b closing"}, pga_close_b, rise);
    end
    if (!closed[1]) begin
      check_time({when, ": tia_rst closing"}, tia_close, rise);
      check_time({when, ": tia_rst_b closing"}, tia_close_b, rise);
    end
    if (!closed[0]) begin
      check_time({when, ": s2d_rst closing"}, s2d_close, rise);
      check_time({when, ": s2d_rst_b closing"}, s2d_close_b, rise);
    end
    check_mode(mode, when);
    #90;
  endtask

  // The PGA opens with reset, the TIA one delay later, the S2D one more delay after that.
  task automatic release_reset(input string when);
    realtime fall;
    reset = 1'b0;
    fall = $realtime;
    #(tia_delay + s2d_delay + 20.0);
    check_switches(1'b0, when);
    check_time({when, ": pga_rst opening"}, pga_open, fall);
    check_time({when, ": pga_rst_b opening"}, pga_open_b, fall);
    check_time({when, ": tia_rst opening"}, tia_open, fall + tia_delay);
    check_time({when, ": tia_rst_b opening"}, tia_open_b, fall + tia_delay);
    check_time({when, ": s2d_rst opening"}, s2d_open, fall + tia_delay + s2d_delay);
    check_time({when, ": s2d_rst_b opening"}, s2d_open_b, fall + tia_delay + s2d_delay);
    if (!(pga_open < tia_open && tia_open < s2d_open)) begin
      failures++;
      $display("FAIL at %t: %s: release order PGA %0.2f, TIA %0.2f, S2D %0.2f ns", $realtime,
               when, pga_open, tia_open, s2d_open);
    end
  endtask

  // N and P drives of each pair, and the complements, sampled between stimulus edges
  logic [5:0] pair_bad = '0;
  string pairs[6] = '{"sel6", "sel12", "test", "s2d_rst", "tia_rst", "pga_rst"};

  initial begin
    #0.5;
    forever begin
      if (watch_pairs) begin
        logic [5:0] bad;
        bad = {pga_rst_b !== ~pga_rst, tia_rst_b !== ~tia_rst, s2d_rst_b !== ~s2d_rst,
               test_b !== ~test, sel12_b !== ~sel12, sel6_b !== ~sel6};
        for (int i = 0; i < 6; i++)
          if (bad[i] && !pair_bad[i]) begin
            failures++;
            $display("FAIL at %t: %s and its complement disagree", $realtime, pairs[i]);
          end
        pair_bad = bad;
      end
      #1;
    end
  end

  initial begin
    logic [Outputs-1:0] unknown;
    string when;

    $timeformat(-9, 1, " ns", 0);

    // reset test from an all-unknown start
    unknown = '0;
    #10;
    assert_reset(3'b000, "reset test");
    count_unknown(unknown);
    release_reset("reset test");
    count_unknown(unknown);
    unknown_outputs = $countones(unknown);
    reset_test_done = 1;
    if (unknown_outputs > 0) $display("unknown outputs after reset: %b", unknown);
    watch_pairs = 1;

    // transparent while reset is high
    reset = 1'b1;
    for (int mode = 0; mode < 8; mode++) begin
      set_mode(mode[2:0]);
      #10;
      $sformat(when, "transparent, mode %b", mode[2:0]);
      check_mode(mode[2:0], when);
      check_switches(1'b1, when);
    end
    #100;

    // closed after the fall, at both release delays
    foreach (release_delays[k]) begin
      tia_delay = release_delays[k];
      s2d_delay = release_delays[k];
      for (int mode = 0; mode < 8; mode++) begin
        $sformat(when, "delay %0.0f ns, mode %b", tia_delay, mode[2:0]);
        assert_reset(mode[2:0], when);
        release_reset(when);
        check_mode(mode[2:0], {when, ", latched"});
        for (int other = 0; other < 8; other++) begin
          set_mode(other[2:0]);
          #10;
          $sformat(when, "delay %0.0f ns, mode %b, pins %b with reset low", tia_delay, mode[2:0],
                   other[2:0]);
          check_mode(mode[2:0], when);
          check_switches(1'b0, when);
        end
      end
    end

    // uneven delays, to tell the two late inputs apart
    tia_delay = FastDelay;
    s2d_delay = SlowDelay;
    assert_reset(3'b010, "uneven delays");
    release_reset("uneven delays");
    tia_delay = SlowDelay;
    s2d_delay = FastDelay;
    assert_reset(3'b011, "uneven delays, swapped");
    release_reset("uneven delays, swapped");

    // reset back before the TIA has opened
    reset = 1'b1;
    set_mode(3'b101);
    #100;
    reset = 1'b0;
    #(tia_delay / 2);
    assert_reset(3'b001, "reset during release");
    release_reset("reset during release");
    check_mode(3'b001, "reset during release, latched");

    report();
    $finish;
  end

endmodule
