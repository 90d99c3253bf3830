* Orthem macro: the core and both transducers, near (N) and remote (R)
.subckt orthem VDD VSS IREF VOUT VREF ABOVE BELOW
+ EN_N5 EN_N4 EN_N3 EN_N2 EN_N1 EN_N0 EN_R5 EN_R4 EN_R3 EN_R2 EN_R1 EN_R0 BIAS_OK
xcore VDD VSS IREF VOUT VREF ABOVE BELOW DN DN
+ EN_N5 EN_N4 EN_N3 EN_N2 EN_N1 EN_N0 EN_R5 EN_R4 EN_R3 EN_R2 EN_R1 EN_R0
+ TDN TGN TSN TDR TGR TSR BIAS_OK orthem_core
xtransducer_n TDN TGN TSN VSS ot_transducer
xtransducer_r TDR TGR TSR VSS ot_transducer
.ends orthem
