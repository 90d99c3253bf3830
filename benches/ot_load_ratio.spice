* Orthem ot_load ratio: output to diode current at equal drain voltages

* supply through its source impedance
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5

xload vdd dr dn ot_load

* DR drawn by a bench sink with a transducer-like output resistance
vdr dr dr_sink 0
isink dr_sink 0 5u
rsink dr_sink 0 100meg

* DN held at DR's voltage
vdn dn dn_hold 0
ehold dn_hold 0 dr 0 1

.control
dc isink 2.5u 7.5u 2.5u
let ratio = i(vdn)/i(vdr)
let ratio_error_pct = vecmax(abs(ratio - 1))*100
print ratio
print ratio_error_pct
.endc
.end
