[[goal]]
figure = "spec.psrr.schematic"
