kind = "models"
[[spec]
name = "rise_trip"
