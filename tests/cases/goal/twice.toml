[[goal]]
figure = "spec.psrr.schematic"
max = -38
[[goal]]
figure = "spec.psrr.schematic"
max = -30
