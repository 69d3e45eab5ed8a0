* ring_other: a schematic whose only subcircuit has another name
.subckt guardring_other B
.ends guardring_other
