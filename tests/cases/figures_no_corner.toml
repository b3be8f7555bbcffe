kind = "analog"

[[spec]]
name = "search_time"
max = 3
