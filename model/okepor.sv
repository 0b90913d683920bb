module okepor #(
  // typical figures: volts, microseconds
  parameter real RISE_TRIP = 0.9021,
  parameter real HYSTERESIS = 0.04718,
  parameter real RELEASE_DELAY = 3.68,
  parameter real FLOOR = 0.1825,

  // datasheet range at the locked corners, rising trip with 3 sigma of mismatch
  parameter real RISE_TRIP_MIN = 0.8271,
  parameter real RISE_TRIP_MAX = 0.9749,
  parameter real HYSTERESIS_MIN = 0.03982,
  parameter real HYSTERESIS_MAX = 0.05146,
  parameter real RELEASE_DELAY_MIN = 2.79,
  parameter real RELEASE_DELAY_MAX = 5.10
) (
  input real vdd,
  input real vss,
  output logic reset_n
);
  timeunit 1ns;
  timeprecision 1ps;

  localparam real FALL_TRIP = RISE_TRIP - HYSTERESIS;

  logic above;
  logic released;
  logic undefined;

  // the hysteresis switch moves the trip down once reset is released
  assign above = vdd - vss >= (released === 1'b1 ? FALL_TRIP : RISE_TRIP);

  // inertial delay, so a supply that falls back under the trip before the
  // delay has passed releases nothing
  assign #(RELEASE_DELAY * 1us, 0) released = above;

  // written as a negation so that a supply of NaN counts as undefined
  assign undefined = !(vdd - vss >= FLOOR);
  assign reset_n = undefined ? 1'bx : released === 1'b1;

  initial begin
    if (RISE_TRIP < RISE_TRIP_MIN || RISE_TRIP > RISE_TRIP_MAX)
      $warning("okepor: RISE_TRIP %0g V lies outside %0g to %0g V", RISE_TRIP, RISE_TRIP_MIN, RISE_TRIP_MAX);
    if (HYSTERESIS < HYSTERESIS_MIN || HYSTERESIS > HYSTERESIS_MAX)
      $warning("okepor: HYSTERESIS %0g V lies outside %0g to %0g V", HYSTERESIS, HYSTERESIS_MIN, HYSTERESIS_MAX);
    if (RELEASE_DELAY < RELEASE_DELAY_MIN || RELEASE_DELAY > RELEASE_DELAY_MAX)
      $warning("okepor: RELEASE_DELAY %0g us lies outside %0g to %0g us", RELEASE_DELAY, RELEASE_DELAY_MIN, RELEASE_DELAY_MAX);
  end
endmodule
