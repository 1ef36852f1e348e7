# Sizing table with a negative M2 width

kit = "ihp-sg13g2"

# Input pair
[device.M1]
kind = "sg13_hv_nmos"
unit_w = 2.0
unit_l = 2.0
units = 4

[device.M2]
kind = "sg13_hv_nmos"
unit_w = -2.0
unit_l = 2.0
units = 4

# Diode loads
[device.M3]
kind = "sg13_hv_pmos"
unit_w = 1.0
unit_l = 1.0
units = 5

[device.M4]
kind = "sg13_hv_pmos"
unit_w = 1.0
unit_l = 1.0
units = 5

# Cross-coupled loads, alpha = 8 / 5
[device.M5]
kind = "sg13_hv_pmos"
unit_w = 1.0
unit_l = 1.0
units = 8

[device.M6]
kind = "sg13_hv_pmos"
unit_w = 1.0
unit_l = 1.0
units = 8

# Differential to single-ended stage
[device.M7]
kind = "sg13_hv_pmos"
unit_w = 1.0
unit_l = 1.0
units = 5

[device.M8]
kind = "sg13_hv_pmos"
unit_w = 1.0
unit_l = 1.0
units = 5

# Tail current source
[device.MT]
kind = "sg13_hv_nmos"
unit_w = 2.0
unit_l = 2.0
units = 8

# Reference resistor, about 395 kOhm of 0.5 um strips
[device.RB]
kind = "rppd"
unit_w = 0.5
unit_l = 32.0
units = 24
