name = "broken"
material = rppd
[[resistor
