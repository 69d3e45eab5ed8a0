# A configuration with the PSRR goal at -38 dB
[[goal]]
figure = "spec.psrr.schematic"
max = -38
