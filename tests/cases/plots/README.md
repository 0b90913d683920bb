# Plot test inputs

make_cases.py writes model/<corner>/model.json and brownout/typical/brownout.dat. Their values are made up in the shape of the model and brownout benches' records and come from no simulation. stand_in/trip_model.py is hand-written. It takes the trip model's constructor arguments and trip() call, but its equation is made up, so the plot tests exercise the drawing and the checks of the records and not the model.
