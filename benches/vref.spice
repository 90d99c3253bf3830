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

* an ot_load copy, both halves drawn by the tail current and a trim array at |code|: each half
* then carries (I_T + |c| I_u)/2, as the load diode does at a code's null on either side
xload vdd itail itail ot_load
xtrim_load 0 itail vbn vcn load5 load4 load3 load2 load1 load0 ot_trim
vload5 load5 0 0
vload4 load4 0 0
vload3 load3 0 0
vload2 load2 0 0
vload1 load1 0 0
vload0 load0 0 0

* the replica's share of the trim current, with the sensor's enables at the code
xvtrim 0 vref vbn en_n5 en_n4 en_n3 en_n2 en_n1 en_n0 en_r5 en_r4 en_r3 en_r2 en_r1 en_r0 ot_vtrim
ven_n5 en_n5 0 0
ven_n4 en_n4 0 0
ven_n3 en_n3 0 0
ven_n2 en_n2 0 0
ven_n1 en_n1 0 0
ven_n0 en_n0 0 0
ven_r5 en_r5 0 0
ven_r4 en_r4 0 0
ven_r3 en_r3 0 0
ven_r2 en_r2 0 0
ven_r1 en_r1 0 0
ven_r0 en_r0 0 0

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
* code 0
dc itest 0 100n 100n
let vref_v = v(vref)[0]
let vref_ratio = v(vref)[0] / v(vdd)[0]
let vref_source_kohm = (v(vref)[0] - v(vref)[1]) / 100n / 1000
let vref_load_offset_code0_mv = 1000 * (v(vref)[0] - v(itail)[0])
let load_drain_v = v(itail)[0]
let window_high_mv = 1000 * (v(vh)[0] - v(vref)[0])
let window_low_mv = 1000 * (v(vref)[0] - v(vl)[0])
print vref_v vref_ratio vref_source_kohm vref_load_offset_code0_mv load_drain_v window_high_mv window_low_mv
set supply = $&v(vdd)[0]
set offset_code0 = $&vref_load_offset_code0_mv

* code +63: all R legs on
foreach source vload5 vload4 vload3 vload2 vload1 vload0 ven_r5 ven_r4 ven_r3 ven_r2 ven_r1 ven_r0
  alter $source dc = $supply
end
dc itest 0 100n 100n
let vref_load_offset_codep63_mv = 1000 * (v(vref)[0] - v(itail)[0])
print vref_load_offset_codep63_mv
set offset_codep63 = $&vref_load_offset_codep63_mv

* code -63: all N legs on
foreach source ven_r5 ven_r4 ven_r3 ven_r2 ven_r1 ven_r0
  alter $source dc = 0
end
foreach source ven_n5 ven_n4 ven_n3 ven_n2 ven_n1 ven_n0
  alter $source dc = $supply
end
dc itest 0 100n 100n
let vref_load_offset_codem63_mv = 1000 * (v(vref)[0] - v(itail)[0])
print vref_load_offset_codem63_mv

* the row reads the code farthest from DR, with its sign
let vref_load_offset_mv = $offset_code0
if abs($offset_codep63) > abs(vref_load_offset_mv)
  let vref_load_offset_mv = $offset_codep63
end
if abs(vref_load_offset_codem63_mv) > abs(vref_load_offset_mv)
  let vref_load_offset_mv = vref_load_offset_codem63_mv
end
print vref_load_offset_mv
.endc
.end
