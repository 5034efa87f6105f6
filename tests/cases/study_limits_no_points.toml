[[spec]]
name = "offset"
figure = "offset.offset_mv"
samples = 40
