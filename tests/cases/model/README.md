# Model test inputs

make_cases.py writes taps.dat and its three broken copies (a garbled number, a short row, a NaN) in the form of ngspice's wrdata. The taps are straight lines that cross at 0.9 V with a slope of 2.5 V/V, made up and from no simulation.
