[[spec]]
name = "hysteresis"
figure = "hyst.width_mv"
[[spec]]
name = "supply_current"
figure = "idd.idd_ua"
[[spec]]
name = "supply_current_stretch"
figure = "idd.idd_ua"
