kind = "analog"
kit = "sky130"

[[corner]
name = "typical"
process = "tt"
