# Limits whose offset row names a corner that they do not define.
kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "offset"
figure = "offset.offset_mv"
corners = ["tt", "sf"]
