kind = "analog"
kit = "sky130"

[[spec]]
name = "gain"
figure = "transfer.gain_db"
min = 39.5
max = 40.5
unit = "dB"
about = "closed-loop differential gain"
