* a core netlist without its wire estimate
.subckt orthem_core VDD VSS
.ends orthem_core
