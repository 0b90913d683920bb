module okepor_case #(
  parameter string NAME = "typical",
  parameter bit DEFAULTS = 1,
  // expected figures, volts and microseconds, typed apart from the model's defaults
  parameter real RISE_TRIP = 0.9023,
  parameter real HYSTERESIS = 0.04758,
  parameter real RELEASE_DELAY = 3.73,
  parameter real FLOOR = 0.1910,
  parameter real BOD_RISE = 0.9885,
  parameter real BOD_HYSTERESIS = 0.02508,
  parameter real BOD_RELEASE_DELAY = 3.73
) ();
  timeunit 1ns;
  timeprecision 1ps;

  localparam real FALL_TRIP = RISE_TRIP - HYSTERESIS;
  localparam real BOD_FALL = BOD_RISE - BOD_HYSTERESIS;
  localparam real STEP = 0.001;
  localparam real TOP = 1.32;
  localparam real RATED = 1.2;
  localparam real DEEP_DIP = 0.65;
  localparam real SHALLOW_DIP = (RISE_TRIP + FALL_TRIP) / 2;
  localparam real HELD = RISE_TRIP - 0.03;
  localparam real DEAD = 0.1;
  localparam real BOD_DIP = (BOD_FALL + RISE_TRIP) / 2;
  localparam real RIPPLE = 0.005;

  real vdd = 0.0;
  real vss = 0.0;
  wire reset_n;
  wire por;
  wire bod_n;

  int checks = 0;
  int errors = 0;
  bit done = 0;

  // the typical case runs the model as delivered, with no parameter given
  if (DEFAULTS) begin : model
    okepor dut (.vdd(vdd), .vss(vss), .reset_n(reset_n), .por(por), .bod_n(bod_n));
  end else begin : model
    okepor #(
      .RISE_TRIP(RISE_TRIP),
      .HYSTERESIS(HYSTERESIS),
      .RELEASE_DELAY(RELEASE_DELAY),
      .FLOOR(FLOOR),
      .BOD_RISE(BOD_RISE),
      .BOD_HYSTERESIS(BOD_HYSTERESIS),
      .BOD_RELEASE_DELAY(BOD_RELEASE_DELAY)
    ) dut (.vdd(vdd), .vss(vss), .reset_n(reset_n), .por(por), .bod_n(bod_n));
  end

  task automatic check(bit good, string message);
    checks++;
    if (!good) begin
      errors++;
      $display("okepor_tb: %s: %s (at %0.3f us, vdd %0.4f V)", NAME, message, $realtime / 1000.0, vdd);
    end
  endtask

  // output state after every change, once the model has settled
  always @(vdd or reset_n or por or bod_n) begin
    #0.001;
    if (vdd >= FLOOR) begin
      check(!$isunknown(reset_n) && !$isunknown(por) && !$isunknown(bod_n), "unknown output above the floor");
      check(por === !reset_n, "por not the inverse of reset_n");
      check(reset_n === 1'b1 || bod_n === 1'b0, "bod_n released while reset_n is asserted");
    end else begin
      check(reset_n === 1'bx && por === 1'bx && bod_n === 1'bx, "defined output under the floor");
    end
  end

  // edges between defined levels
  logic previous = 1'bx;
  int rises = 0;
  int falls = 0;
  realtime rise_time = 0;
  real fall_level = 0.0;

  always @(reset_n) begin
    if (previous === 1'b0 && reset_n === 1'b1) begin
      rises++;
      rise_time = $realtime;
    end
    if (previous === 1'b1 && reset_n === 1'b0) begin
      falls++;
      fall_level = vdd;
    end
    previous = reset_n;
  end

  logic bod_previous = 1'bx;
  int bod_rises = 0;
  int bod_falls = 0;
  realtime bod_rise_time = 0;
  real bod_fall_level = 0.0;

  always @(bod_n) begin
    if (bod_previous === 1'b0 && bod_n === 1'b1) begin
      bod_rises++;
      bod_rise_time = $realtime;
    end
    if (bod_previous === 1'b1 && bod_n === 1'b0) begin
      bod_falls++;
      bod_fall_level = vdd;
    end
    bod_previous = bod_n;
  end

  function automatic void clear_edges();
    rises = 0;
    falls = 0;
    bod_rises = 0;
    bod_falls = 0;
  endfunction

  // time of the last ramp's step that first reached the brown-out rising
  // threshold, or -1
  realtime bod_crossing;

  // supply steps of 1 mV; returns the time of the step that first reaches
  // the rising trip, or -1 when none does
  task automatic ramp(real target, real duration_us, output realtime crossing);
    real start = vdd;
    bit asserted = reset_n !== 1'b1;
    bit bod_asserted = bod_n !== 1'b1;
    int steps = $rtoi((target > start ? target - start : start - target) / STEP + 0.5);
    crossing = -1;
    bod_crossing = -1;
    for (int i = 1; i <= steps; i++) begin
      #(duration_us * 1us / steps);
      vdd = start + (target - start) * i / steps;
      if (crossing < 0 && start < RISE_TRIP && vdd >= RISE_TRIP)
        crossing = $realtime;
      if (bod_crossing < 0 && start < BOD_RISE && vdd >= BOD_RISE)
        bod_crossing = $realtime;
      #0.001;
      if (asserted && target > start && vdd >= FLOOR && vdd < RISE_TRIP)
        check(reset_n === 1'b0, "released under the rising trip");
      if (bod_asserted && target > start && vdd >= FLOOR && vdd < BOD_RISE)
        check(bod_n === 1'b0, "brown-out released under its rising threshold");
    end
  endtask

  // the same ramp with a square ripple of RIPPLE either side, a period every
  // two steps
  task automatic ripple_ramp(real target, real duration_us);
    real start = vdd;
    int steps = $rtoi((target > start ? target - start : start - target) / STEP + 0.5);
    for (int i = 1; i <= steps; i++) begin
      #(duration_us * 1us / steps);
      vdd = start + (target - start) * i / steps + (i % 2 ? RIPPLE : -RIPPLE);
    end
    #(duration_us * 1us / steps);
    vdd = target;
  endtask

  task automatic hold(real duration_us);
    #(duration_us * 1us);
  endtask

  task automatic expect_release(realtime crossing);
    check(crossing >= 0, "supply never reached the rising trip");
    check(rises == 1, $sformatf("%0d releases where one was expected", rises));
    check(falls == 0, $sformatf("%0d assertions where none was expected", falls));
    check(reset_n === 1'b1, "not released at the end");
    check(rise_time - crossing > RELEASE_DELAY * 1us - 0.01 && rise_time - crossing < RELEASE_DELAY * 1us + 0.01,
          $sformatf("released %0.3f us after the rising trip", (rise_time - crossing) / 1000.0));
  endtask

  task automatic expect_assertion();
    check(falls == 1, $sformatf("%0d assertions where one was expected", falls));
    check(fall_level < FALL_TRIP && fall_level > FALL_TRIP - STEP - 1e-9,
          $sformatf("asserted at %0.4f V", fall_level));
  endtask

  // bod_n follows its own threshold and delay, but never before reset_n
  task automatic expect_bod_release();
    realtime due = bod_crossing + BOD_RELEASE_DELAY * 1us;
    if (due < rise_time)
      due = rise_time;
    check(bod_crossing >= 0, "supply never reached the brown-out rising threshold");
    check(bod_rises == 1, $sformatf("%0d brown-out releases where one was expected", bod_rises));
    check(bod_falls == 0, $sformatf("%0d brown-out assertions where none was expected", bod_falls));
    check(bod_n === 1'b1, "brown-out not released at the end");
    check(bod_rise_time > due - 0.01 && bod_rise_time < due + 0.01,
          $sformatf("brown-out released %0.3f us after its threshold", (bod_rise_time - bod_crossing) / 1000.0));
  endtask

  task automatic expect_bod_assertion();
    check(bod_falls == 1, $sformatf("%0d brown-out assertions where one was expected", bod_falls));
    check(bod_fall_level < BOD_FALL && bod_fall_level > BOD_FALL - STEP - 1e-9,
          $sformatf("brown-out asserted at %0.4f V", bod_fall_level));
  endtask

  // power-up ramp from 0 to 1.32 V and back down
  task automatic power_cycle(real duration_us);
    realtime crossing;
    realtime ignored;
    clear_edges();
    ramp(TOP, duration_us, crossing);
    hold(20);
    expect_release(crossing);
    expect_bod_release();
    clear_edges();
    ramp(0.0, 100, ignored);
    hold(10);
    expect_assertion();
    expect_bod_assertion();
    check(rises == 0 && bod_rises == 0, "released while the supply fell");
  endtask

  realtime crossing;
  realtime ignored;

  initial begin
    hold(10);
    power_cycle(1000);
    power_cycle(100);
    power_cycle(10);

    // dip under the falling trip, then one above it
    ramp(RATED, 100, ignored);
    hold(20);
    clear_edges();
    ramp(DEEP_DIP, 10, ignored);
    hold(50);
    expect_assertion();
    ramp(RATED, 10, crossing);
    hold(20);
    check(falls == 1, "asserted again after the deep dip");
    check(rises == 1, $sformatf("%0d releases after the deep dip", rises));
    check(rise_time - crossing > RELEASE_DELAY * 1us - 0.01 && rise_time - crossing < RELEASE_DELAY * 1us + 0.01,
          "release after the deep dip not at the delay");

    clear_edges();
    ramp(SHALLOW_DIP, 10, ignored);
    hold(50);
    ramp(RATED, 10, ignored);
    hold(20);
    check(falls == 0 && rises == 0, "an edge in a dip above the falling trip");
    check(reset_n === 1'b1, "not released after a dip above the falling trip");
    check(bod_falls == 1 && bod_rises == 1, "brown-out not cycled once by a dip between the trips");
    check(bod_n === 1'b1, "brown-out not released after a dip between the trips");

    // brown-out dip above the rising trip
    clear_edges();
    ramp(BOD_DIP, 10, ignored);
    hold(50);
    check(falls == 0 && reset_n === 1'b1, "reset asserted by a brown-out dip");
    expect_bod_assertion();
    check(bod_n === 1'b0, "brown-out not asserted in a brown-out dip");
    clear_edges();
    ramp(RATED, 10, ignored);
    hold(20);
    expect_bod_release();

    // slow sag through the brown-out thresholds with ripple
    clear_edges();
    ripple_ramp(BOD_FALL - 0.02, 2000);
    hold(20);
    check(bod_falls == 1 && bod_rises == 0, $sformatf("%0d and %0d brown-out edges on a sag with ripple", bod_falls,
          bod_rises));
    clear_edges();
    ripple_ramp(RATED, 2000);
    hold(20);
    check(bod_rises == 1 && bod_falls == 0, $sformatf("%0d and %0d brown-out edges on a rise with ripple", bod_rises,
          bod_falls));
    check(falls == 0 && rises == 0, "reset edge on the supply with ripple");

    // a supply that stays 30 mV under the trip
    ramp(0.0, 100, ignored);
    hold(10);
    clear_edges();
    ramp(HELD, 1000, ignored);
    hold(1000);
    check(rises == 0 && reset_n === 1'b0, "released on a supply under the trip");

    // a spike over the rising trip, far shorter than the delay
    ramp(RISE_TRIP + 0.01, 0.5, crossing);
    ramp(HELD, 0.5, ignored);
    hold(20);
    check(crossing >= 0, "spike never reached the rising trip");
    check(rises == 0 && reset_n === 1'b0, "released by a spike shorter than the delay");

    // and one under the floor
    ramp(DEAD, 100, ignored);
    hold(100);
    check(reset_n === 1'bx, "defined output on a supply under the floor");

    done = 1;
  end
endmodule

// a supply that is already up at time zero, as in a chip testbench that
// never ramps it
module okepor_up_at_start ();
  timeunit 1ns;
  timeprecision 1ps;

  real vdd = 1.2;
  real vss = 0.0;
  wire reset_n;
  wire por;
  wire bod_n;
  int checks = 0;
  int errors = 0;
  bit done = 0;

  okepor dut (.vdd(vdd), .vss(vss), .reset_n(reset_n), .por(por), .bod_n(bod_n));

  task automatic check(bit good, string message);
    checks++;
    if (!good) begin
      errors++;
      $display("okepor_tb: up at start: %s (at %0.3f us)", message, $realtime / 1000.0);
    end
  endtask

  initial begin
    #1;
    check(reset_n === 1'b0 && por === 1'b1 && bod_n === 1'b0, "not asserted at time zero");
    #(3.73us - 2);
    check(reset_n === 1'b0 && por === 1'b1 && bod_n === 1'b0, "released before the delay");
    #2;
    check(reset_n === 1'b1 && por === 1'b0 && bod_n === 1'b1, "not released after the delay");
    done = 1;
  end
endmodule

module okepor_tb;
  timeunit 1ns;
  timeprecision 1ps;

  okepor_up_at_start up_at_start ();

  okepor_case #(.NAME("typical")) typical ();

  // ends of the datasheet's ranges: highest trip, least hysteresis, longest delay
  okepor_case #(
    .NAME("late"),
    .DEFAULTS(0),
    .RISE_TRIP(0.9748),
    .HYSTERESIS(0.04029),
    .RELEASE_DELAY(5.16),
    .BOD_RISE(1.0646),
    .BOD_HYSTERESIS(0.02448),
    .BOD_RELEASE_DELAY(5.16)
  ) late ();

  int errors;
  int checks;

  initial begin
    wait (typical.done && late.done && up_at_start.done);
    errors = typical.errors + late.errors + up_at_start.errors;
    checks = typical.checks + late.checks + up_at_start.checks;
    if (errors == 0) begin
      $display("okepor_tb: PASS, %0d checks", checks);
      $finish;
    end
    $display("okepor_tb: FAIL, %0d of %0d checks", errors, checks);
    $fatal(1, "okepor_tb failed");
  end
endmodule
