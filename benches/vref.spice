* Orthem VREF pin: open-circuit level and source resistance of the ladder tap

* supply through its source impedance
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5

xladder vdd 0 ib_w vg vref vh vl ot_ladder

* window current as ot_bias gives it
iwindow ib_w 0 4u

* test current out of the pin
itest vref 0 0

.control
dc itest 0 100n 100n
let vref_v = v(vref)[0]
let vref_ratio = v(vref)[0] / v(vdd)[0]
let vref_source_kohm = (v(vref)[0] - v(vref)[1]) / 100n / 1000
print vref_v vref_ratio vref_source_kohm
.endc
.end
