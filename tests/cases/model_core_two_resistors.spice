* ot_wire with its resistance split in two
.subckt ot_wire A B VSS
rwire_a A M 105
rwire_b M B 105
cwire_a A VSS 25f
cwire_b B VSS 25f
.ends ot_wire
