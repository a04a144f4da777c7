// Self-checking testbench of charm_seq at COUNT = 64 and COUNT = 4.

`timescale 1ns / 1ps

// Checks READY in every cycle against the count of clock edges since rst_n, EN
// and OK were last all high, and checks it low FALL_LIMIT after every fall of
// any of the three. The condition is watched asynchronously, so a dip between
// two clock edges still restarts the expected count.
module ready_check #(
    parameter int  COUNT = 64,
    parameter real FALL_LIMIT = 2.0
) (
    input logic clk,
    input logic rst_n,
    input logic en,
    input logic ok,
    input logic ready
);

  localparam int LATENCY = COUNT + 2;  // two synchroniser flops

  logic good;
  int   since_good = 0;
  int   failures = 0;
  int   samples = 0;
  int   falls = 0;

  assign good = rst_n & en & ok;

  // restart the count on any fall, however short
  always @(negedge good) since_good = 0;

  always @(posedge clk) if (good === 1'b1) since_good++;

  // sample mid-cycle, away from the flops
  always @(negedge clk) begin
    samples++;
    if (ready !== (since_good >= LATENCY))
      fail($sformatf("READY = %b after %0d cycles of OK", ready, since_good));
  end

  // READY low shortly after every input fall, with or without a clock edge
  always @(negedge rst_n) if ($time > 0) check_fall("rst_n");
  always @(negedge en) if ($time > 0) check_fall("EN");
  always @(negedge ok) if ($time > 0) check_fall("OK");

  task automatic check_fall(input string source);
    fork
      begin
        #(FALL_LIMIT);
        falls++;
        if (ready !== 1'b0)
          fail($sformatf("READY = %b %0.1f ns after %s fell", ready, FALL_LIMIT, source));
      end
    join_none
  endtask

  function automatic void fail(input string what);
    failures++;
    $display("%t COUNT %0d: %s (case %s)", $realtime, COUNT, what, charm_seq_tb.case_name);
  endfunction

endmodule


module charm_seq_tb;

  localparam real PERIOD = 1000.0;  // 1 MHz
  localparam int LONG = 64;
  localparam int SHORT = 4;

  // OK of the macro: high some time after EN rises, low shortly after EN falls
  localparam real WAKE = 23417.0;
  localparam real SHUTDOWN = 140.0;

  // An input edge this close to a clock edge would make the expected count
  // depend on the order of events, so the bench refuses it. NEAR is the
  // distance of the near-edge cases, just outside the guard.
  localparam real GUARD = 1.0;
  localparam real NEAR = 2.0;

  logic  clk = 1'b0;
  logic  rst_n = 1'b0;
  logic  en = 1'b0;
  logic  ok = 1'b0;
  logic  ready_long;
  logic  ready_short;
  int    failures = 0;
  string case_name = "power-on";

  always #(PERIOD / 2) clk = ~clk;

  charm_seq dut_long (
      .clk  (clk),
      .rst_n(rst_n),
      .en   (en),
      .ok   (ok),
      .ready(ready_long)
  );

  charm_seq #(
      .COUNT(SHORT)
  ) dut_short (
      .clk  (clk),
      .rst_n(rst_n),
      .en   (en),
      .ok   (ok),
      .ready(ready_short)
  );

  ready_check #(
      .COUNT(LONG)
  ) check_long (
      .clk  (clk),
      .rst_n(rst_n),
      .en   (en),
      .ok   (ok),
      .ready(ready_long)
  );

  ready_check #(
      .COUNT(SHORT)
  ) check_short (
      .clk  (clk),
      .rst_n(rst_n),
      .en   (en),
      .ok   (ok),
      .ready(ready_short)
  );

  // stimulus guard, against both clock edges
  always @(rst_n or en or ok) begin
    real phase;
    phase = $realtime - PERIOD / 2 * $floor($realtime / (PERIOD / 2));
    if ($realtime > 0 && (phase < GUARD || phase > PERIOD / 2 - GUARD)) begin
      failures++;
      $display("%t bench: input edge within %0.1f ns of a clock edge (case %s)", $realtime, GUARD,
               case_name);
    end
  end

  function automatic void check(input bit pass, input string what);
    if (!pass) begin
      failures++;
      $display("%t bench: %s (case %s)", $realtime, what, case_name);
    end
  endfunction

  // macro model
  task automatic power_up();
    en = 1'b1;
    #(WAKE) ok = 1'b1;
  endtask

  task automatic power_down();
    en = 1'b0;
    #(SHUTDOWN) ok = 1'b0;
  endtask

  task automatic dip(input real width);
    ok = 1'b0;
    #(width) ok = 1'b1;
  endtask

  // one input low for a while, the others held high
  localparam int SOURCES = 3;

  function automatic string source_name(input int source);
    case (source)
      0: return "OK";
      1: return "EN";
      default: return "rst_n";
    endcase
  endfunction

  task automatic low_pulse(input int source, input real width);
    case (source)
      0: ok = 1'b0;
      1: en = 1'b0;
      default: rst_n = 1'b0;
    endcase
    #(width);
    {rst_n, en, ok} = 3'b111;
  endtask

  task automatic after_edges(input int edges, input real offset);
    repeat (edges) @(posedge clk);
    #(offset);
  endtask

  // Count the clock edges from now until READY rises, on each instance.
  // A rise counts only after READY has been seen low, so an instance that
  // never drops READY after a dip reads as a miss.
  task automatic expect_rise(input int limit);
    int edges = 0;
    int rise_long = -1;
    int rise_short = -1;
    bit low_long = (ready_long === 1'b0);
    bit low_short = (ready_short === 1'b0);

    while (edges < limit) begin
      @(posedge clk);
      edges++;
      #1;
      if (ready_long === 1'b0) low_long = 1'b1;
      else if (ready_long === 1'b1 && low_long && rise_long < 0) rise_long = edges;
      if (ready_short === 1'b0) low_short = 1'b1;
      else if (ready_short === 1'b1 && low_short && rise_short < 0) rise_short = edges;
    end

    $display("%t %s: READY rose after %0d cycles (COUNT %0d) and %0d cycles (COUNT %0d)",
             $realtime, case_name, rise_long, LONG, rise_short, SHORT);
    check(rise_long == LONG + 2, $sformatf("COUNT %0d rose after %0d cycles", LONG, rise_long));
    check(rise_short == SHORT + 2, $sformatf("COUNT %0d rose after %0d cycles", SHORT, rise_short));
  endtask

  // rst_n low must clear READY at once, without a clock edge
  task automatic reset_pulse(input real width);
    rst_n = 1'b0;
    #1;
    check(ready_long === 1'b0 && ready_short === 1'b0, "READY not low at once in reset");
    #(width - 1) rst_n = 1'b1;
  endtask

  // Start of a low pulse, after a rising clock edge: eight phases across the
  // period, just after the edge, and ending or starting just before the next.
  localparam int PHASES = 11;

  function automatic real phase_of(input int index, input real width);
    if (index < 8) return (index + 0.5) * PERIOD / 8;
    case (index)
      8: return NEAR;
      9: return PERIOD - NEAR - width;
      default: return PERIOD - NEAR;
    endcase
  endfunction

  localparam int SETTLE = LONG + 10;

  real width;
  real offset;

  initial begin
    $timeformat(-6, 3, " us", 12);
    after_edges(3, 230);
    rst_n = 1'b1;
    after_edges(5, 0);

    case_name = "enable";
    after_edges(1, 200);
    power_up();
    expect_rise(SETTLE);

    // every input low for 5 and 50 ns at each phase, from READY high
    for (int source = 0; source < SOURCES; source++)
      for (int pass = 0; pass < 2; pass++)
        for (int index = 0; index < PHASES; index++) begin
          width  = pass ? 50.0 : 5.0;
          offset = phase_of(index, width);
          case_name = $sformatf("%s low for %0.0f ns from %0.1f ns after an edge",
                                source_name(source), width, offset);
          after_edges(5, offset);
          check(ready_long === 1'b1 && ready_short === 1'b1, "READY not high before the pulse");
          low_pulse(source, width);
          expect_rise(SETTLE);
        end

    case_name = "EN toggled";
    after_edges(5, 200);
    power_down();
    after_edges(5, 700);
    power_up();
    expect_rise(SETTLE);

    case_name = "EN low with OK held";
    after_edges(5, 300);
    en = 1'b0;
    #2500 en = 1'b1;
    expect_rise(SETTLE);

    // second dip two cycles into the count of both instances, third one
    // cycle before the long instance would raise READY
    case_name = "dips during the count";
    after_edges(5, 300);
    dip(50);
    after_edges(4, 300);
    dip(5);
    after_edges(LONG + 1, 300);
    dip(50);
    expect_rise(SETTLE);

    case_name = "reset while idle";
    after_edges(5, 200);
    power_down();
    after_edges(5, 300);
    reset_pulse(2300);
    after_edges(5, 200);
    check(ready_long === 1'b0 && ready_short === 1'b0, "READY high while idle");
    power_up();
    expect_rise(SETTLE);

    case_name = "reset while synchronising";
    after_edges(5, 200);
    power_down();
    after_edges(5, 200);
    power_up();
    after_edges(1, 300);
    reset_pulse(2300);
    expect_rise(SETTLE);

    case_name = "reset while counting";
    after_edges(5, 300);
    dip(50);
    after_edges(4, 300);
    reset_pulse(2300);
    expect_rise(SETTLE);

    case_name = "reset while ready";
    after_edges(5, 300);
    reset_pulse(2300);
    expect_rise(SETTLE);

    case_name = "reset pulse of 30 ns while ready";
    after_edges(5, 300);
    reset_pulse(30);
    expect_rise(SETTLE);

    after_edges(5, 0);
    check(check_long.samples > 10 * LONG && check_short.samples > 10 * LONG,
          "cycle checker did not run");
    check(check_long.falls >= SOURCES * 2 * PHASES && check_short.falls >= SOURCES * 2 * PHASES,
          "fall checker did not run");
    $display("failures = %0d", failures + check_long.failures + check_short.failures);
    $finish;
  end

  initial begin
    #20ms;
    $display("bench: watchdog expired in case %s", case_name);
    $fatal(1);
  end

endmodule
