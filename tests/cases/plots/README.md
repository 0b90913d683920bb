# Plot test inputs

make_cases.py writes model/<corner>/model.json and brownout/typical/brownout.dat. Their values are made up in the shape of the model and brownout benches' records and come from no simulation. The plot tests evaluate them with the project's own model/trip_model.py.
