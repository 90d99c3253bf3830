* ot_alpha dV0: the string's tap against its whole drop, fed as ot_bias feeds it

vsupply vdd 0 {vdd}

* replica tail and dV0 source currents at IREF = 5 uA: 26 and 13 of the tail mirror's 33 fingers,
* one and two 455 nA fingers of the PMOS mirror
iib_a ib_a 0 3.94u
iib_d2 ib_d2 0 1.97u
iib_d1 vdd ib_d1 0.455u
iib_d3 vdd ib_d3 0.91u

* ITRIM held where ot_bias's trim diode M27 holds it, one lvt VSG (0.62 V at tt) below VDD
vitrim vdd itrim_hold 0.6
ritrim itrim_hold itrim 1k

xdut vdd 0 ib_a ib_d1 ib_d2 ib_d3 itrim ot_alpha

.control
set numdgt=8
op
let drop = v(ib_d3)
let dv0 = v(ib_d3) - v(xdut.gate_b)
let dv0_mv = dv0*1000
let ratio_error_pct = 100*abs(dv0/drop*56/2 - 1)
let drop_v = drop + 0
let itrim_na = i(vitrim)*1e9
let tail_v = v(ib_a)
print dv0_mv
print drop_v
print ratio_error_pct
print itrim_na
print tail_v
.endc
.end
