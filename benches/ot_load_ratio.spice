* Orthem ot_load ratio: output to diode current with DN at DR and 50 mV either side of it

* supply through its source impedance
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5

xload vdd dr dn ot_load

* DR drawn by a bench sink with a transducer-like output resistance
vdr dr dr_sink 0
isink dr_sink 0 5u
rsink dr_sink 0 100meg

* DN held at DR's voltage plus a step that the control section moves
vdn dn dn_hold 0
vstep dn_hold dn_follow 0
ehold dn_follow 0 dr 0 1

.control
* DN at DR, then 50 mV above and below it, at the sensor's diode currents (plots dc1, dc2, dc3)
dc isink 2.5u 7.5u 2.5u
alter vstep dc = 0.05
dc isink 2.5u 7.5u 2.5u
alter vstep dc = -0.05
dc isink 2.5u 7.5u 2.5u

let ratio_equal = dc1.i(vdn)/dc1.i(vdr)
let ratio_dn_high = dc2.i(vdn)/dc2.i(vdr)
let ratio_dn_low = dc3.i(vdn)/dc3.i(vdr)
let ratio_error_equal_pct = vecmax(abs(ratio_equal - 1))*100
let ratio_error_dn_high_pct = vecmax(abs(ratio_dn_high - 1))*100
let ratio_error_dn_low_pct = vecmax(abs(ratio_dn_low - 1))*100
let worse_step = 0.5*(ratio_error_dn_high_pct + ratio_error_dn_low_pct + abs(ratio_error_dn_high_pct - ratio_error_dn_low_pct))
let ratio_error_pct = 0.5*(ratio_error_equal_pct + worse_step + abs(ratio_error_equal_pct - worse_step))
print ratio_equal ratio_dn_high ratio_dn_low
print ratio_error_equal_pct
print ratio_error_dn_high_pct
print ratio_error_dn_low_pct
print ratio_error_pct
.endc
.end
