* Orthem VREF pin: level against the load it copies, and source resistance

* supply and reference current through source impedances
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5
iref vdd iref_pin 5u
riref vdd iref_pin 100meg
ciref iref_pin 0 2p

* bias cell, alpha replica and ladder as in the core
* the TIA's bias branches sink from the supply on branches of their own
xbias vdd 0 iref_pin itail vdd 0 ib_cmph ib_cmpl ib_w vbn vcn bias_ok ib_r ib_a ib_d1 ib_d2 ib_d3 itrim ot_bias
xladder vdd 0 ib_w vg vref vh vl ib_r ot_ladder
xalpha vdd 0 ib_a ib_d1 ib_d2 ib_d3 itrim ot_alpha

* an ot_load copy, both halves drawn by the tail current: DR where the sensor holds it at code 0
xload vdd itail itail ot_load

* window comparators on VH and VL, with VOUT at the null through the TIA's output resistance;
* the controlled source stands in for the TIA and belongs to the testbench
evout vout_hold 0 vref 0 1
rvout vout_hold vout 1k
xcmp_h vdd 0 vout vh ib_cmph above ot_cmp
xcmp_l vdd 0 vl vout ib_cmpl below ot_cmp
cabove above 0 5f
cbelow below 0 5f

* pin load at its stated limits, and a test current out of the pin
rvref vref 0 10meg
cvref vref 0 10p
itest vref 0 0

.control
dc itest 0 100n 100n
let vref_v = v(vref)[0]
let vref_ratio = v(vref)[0] / v(vdd)[0]
let vref_source_kohm = (v(vref)[0] - v(vref)[1]) / 100n / 1000
let vref_load_offset_mv = 1000 * (v(vref)[0] - v(itail)[0])
let load_drain_v = v(itail)[0]
let window_high_mv = 1000 * (v(vh)[0] - v(vref)[0])
let window_low_mv = 1000 * (v(vref)[0] - v(vl)[0])
print vref_v vref_ratio vref_source_kohm vref_load_offset_mv load_drain_v window_high_mv window_low_mv
.endc
.end
