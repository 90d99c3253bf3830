* Orthem ot_cmp offset: input-referred trip point with INN at the window's level

* supply through its source impedance
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5

* INN held at the window's level, INP swept across it
vinn inn 0 1.1
vinp inp 0 1.1

* tail current as ot_bias's comparator sink gives it, with that sink's output resistance
isink ib 0 1.97u
rsink ib 0 50meg

xdut vdd 0 inp inn ib out ot_cmp

* the adc_bridge and wire that OUT drives in the sensor
cout out 0 5f

.control
set numdgt=8
dc vinp 1.075 1.125 20u
let half = 0.5*v(vdd_source)[0]
meas dc trip find v(inp) when v(out)=$&half cross=1
let offset_mv = (trip - 1.1)*1000
let offset_abs_mv = abs(offset_mv)
print offset_mv
print offset_abs_mv
.endc
.end
