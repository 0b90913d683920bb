kind = "models"

[[spec]]
name = "rise_trip"
figure = "trip.rise_v"
min = 0.78
max = 1.02

[[spec]]
name = "drift"
figure = "drift.drift_mv"
max = 25

[[spec]]
name = "comparator_startup"
figure = "startup.swing"
min = 0.8
