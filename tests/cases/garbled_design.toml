[input_chopper.sw1
device = "nfet_01v8_lvt"
w = 10.0
