"""Stand-in for the trip model in the plot tests: same constructor and trip() call, made-up equations."""

import numpy


class TripModel:
    def __init__(self, crossing, lag, delay, slope, sigma_input, noise):
        self.crossing = crossing

    def trip(self, temperature, ramp_time):
        return float(numpy.polyval(self.crossing, temperature)) + 1e-6 / ramp_time
