module okepor #(
  // typical figures: volts, microseconds
  parameter real RISE_TRIP = 0.9023,
  parameter real HYSTERESIS = 0.04758,
  parameter real RELEASE_DELAY = 3.73,
  parameter real FLOOR = 0.1910,
  parameter real BOD_RISE = 0.9885,
  parameter real BOD_HYSTERESIS = 0.02508,
  parameter real BOD_RELEASE_DELAY = 3.73,

  // datasheet range at the locked corners, the thresholds with 3 sigma of mismatch; the
  // brown-out release delay is taken as the reset path's, whose comparator and Schmitt
  // trigger it copies
  parameter real RISE_TRIP_MIN = 0.8274,
  parameter real RISE_TRIP_MAX = 0.9748,
  parameter real HYSTERESIS_MIN = 0.04029,
  parameter real HYSTERESIS_MAX = 0.05186,
  parameter real RELEASE_DELAY_MIN = 2.86,
  parameter real RELEASE_DELAY_MAX = 5.16,
  parameter real BOD_RISE_MIN = 0.9059,
  parameter real BOD_RISE_MAX = 1.0646,
  parameter real BOD_HYSTERESIS_MIN = 0.02448,
  parameter real BOD_HYSTERESIS_MAX = 0.02508,
  parameter real BOD_RELEASE_DELAY_MIN = 2.86,
  parameter real BOD_RELEASE_DELAY_MAX = 5.16
) (
  input real vdd,
  input real vss,
  output logic reset_n,
  output logic por,
  output logic bod_n
);
  timeunit 1ns;
  timeprecision 1ps;

  localparam real FALL_TRIP = RISE_TRIP - HYSTERESIS;
  localparam real BOD_FALL = BOD_RISE - BOD_HYSTERESIS;

  logic above;
  logic released;
  logic bod_above;
  logic bod_released;
  logic undefined;

  // the hysteresis switch moves the trip down once reset is released
  assign above = vdd - vss >= (released === 1'b1 ? FALL_TRIP : RISE_TRIP);

  // inertial delay, so a supply that falls back under the trip before the
  // delay has passed releases nothing
  assign #(RELEASE_DELAY * 1us, 0) released = above;

  // written as a negation so that a supply of NaN counts as undefined
  assign undefined = !(vdd - vss >= FLOOR);
  assign reset_n = undefined ? 1'bx : released === 1'b1;
  assign por = undefined ? 1'bx : released !== 1'b1;

  // the brown-out path has a switch of its own, and bod_n is held low while
  // reset is asserted
  assign bod_above = vdd - vss >= (bod_released === 1'b1 ? BOD_FALL : BOD_RISE);
  assign #(BOD_RELEASE_DELAY * 1us, 0) bod_released = bod_above;
  assign bod_n = undefined ? 1'bx : bod_released === 1'b1 && released === 1'b1;

  initial begin
    if (RISE_TRIP < RISE_TRIP_MIN || RISE_TRIP > RISE_TRIP_MAX)
      $warning("okepor: RISE_TRIP %0g V lies outside %0g to %0g V", RISE_TRIP, RISE_TRIP_MIN, RISE_TRIP_MAX);
    if (HYSTERESIS < HYSTERESIS_MIN || HYSTERESIS > HYSTERESIS_MAX)
      $warning("okepor: HYSTERESIS %0g V lies outside %0g to %0g V", HYSTERESIS, HYSTERESIS_MIN, HYSTERESIS_MAX);
    if (RELEASE_DELAY < RELEASE_DELAY_MIN || RELEASE_DELAY > RELEASE_DELAY_MAX)
      $warning("okepor: RELEASE_DELAY %0g us lies outside %0g to %0g us", RELEASE_DELAY, RELEASE_DELAY_MIN, RELEASE_DELAY_MAX);
    if (BOD_RISE < BOD_RISE_MIN || BOD_RISE > BOD_RISE_MAX)
      $warning("okepor: BOD_RISE %0g V lies outside %0g to %0g V", BOD_RISE, BOD_RISE_MIN, BOD_RISE_MAX);
    if (BOD_HYSTERESIS < BOD_HYSTERESIS_MIN || BOD_HYSTERESIS > BOD_HYSTERESIS_MAX)
      $warning("okepor: BOD_HYSTERESIS %0g V lies outside %0g to %0g V", BOD_HYSTERESIS, BOD_HYSTERESIS_MIN,
               BOD_HYSTERESIS_MAX);
    if (BOD_RELEASE_DELAY < BOD_RELEASE_DELAY_MIN || BOD_RELEASE_DELAY > BOD_RELEASE_DELAY_MAX)
      $warning("okepor: BOD_RELEASE_DELAY %0g us lies outside %0g to %0g us", BOD_RELEASE_DELAY,
               BOD_RELEASE_DELAY_MIN, BOD_RELEASE_DELAY_MAX);
  end
endmodule
