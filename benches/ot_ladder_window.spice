* Orthem ot_ladder window: VH - VL against the I R of four unit segments

* supply through its source impedance
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5

* window and VREF sink currents as ot_bias and ot_alpha give them, a third of the
* 28-unit trim reference (I_u = 65.7 nA) and the 0.61 uA IREF copy
vw ib_w ib_w_sink 0
iw ib_w_sink 0 614n
rw ib_w_sink 0 100meg
ir ib_r 0 606n
rr ib_r 0 100meg

xdut vdd 0 ib_w vg vref vh vl ib_r ot_ladder

* the VREF pin's load and the comparators' gates
rvref vref 0 10meg
cvref vref 0 10p
cvh vh 0 50f
cvl vl 0 50f

* four unit segments of the kit, as in the string and in ot_tia's Rf, carrying the window current
vunit unit_source 0 1.1
xunit1 unit_source unit1 0 sky130_fd_pr__res_high_po_0p35 L=20 mult=1 m=1
xunit2 unit1 unit2 0 sky130_fd_pr__res_high_po_0p35 L=20 mult=1 m=1
xunit3 unit2 unit3 0 sky130_fd_pr__res_high_po_0p35 L=20 mult=1 m=1
xunit4 unit3 unit_sink 0 sky130_fd_pr__res_high_po_0p35 L=20 mult=1 m=1
iunit unit_sink 0 614n

.control
set numdgt=8
op
let window_mv = (v(vh) - v(vl))*1000
let string_ir_mv = (v(unit_source) - v(unit_sink))*i(vw)/614e-9*1000
let window_ratio = window_mv/string_ir_mv
let ratio_error_pct = abs(window_ratio - 1)*100
let vg_ratio = v(vg)/v(vdd)*40/23
let vref_v = v(vref)
print window_mv
print string_ir_mv
print window_ratio
print ratio_error_pct
print vg_ratio
print vref_v
.endc
.end
