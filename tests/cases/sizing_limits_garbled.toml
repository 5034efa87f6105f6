# Limits cut off inside a corner table.
kind = "analog"
[[corner]]
name = "tt
