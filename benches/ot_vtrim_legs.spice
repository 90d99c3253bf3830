* ot_vtrim legs: each leg's sink against its binary weight in half trim units, OUT at the VREF level

* VBN from a bench current into a diode copy of one trim unit (upper and lower W=0.5 L=20 segment)
* at ot_bias's unit current, 1.82 uA over its 28 units
iunit vdd vbn 65n
xupper vbn vbn unit_mid 0 sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlower unit_mid vbn 0 0 sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
vsupply vdd 0 {vdd}

* OUT held where the replica holds VREF, one load-diode VSG below VDD
vout vdd out_hold 0.7
rout out_hold out 100

* enables from the search logic's buffers, moved by the control section; the R side stays off
ven5 en5 0 0
ven4 en4 0 0
ven3 en3 0 0
ven2 en2 0 0
ven1 en1 0 0
ven0 en0 0 0
ren5 en5 en_n5 1k
ren4 en4 en_n4 1k
ren3 en3 en_n3 1k
ren2 en2 en_n2 1k
ren1 en1 en_n1 1k
ren0 en0 en_n0 1k

xdut 0 out vbn en_n5 en_n4 en_n3 en_n2 en_n1 en_n0 0 0 0 0 0 0 ot_vtrim

.control
set numdgt=8
op
let level = v(vdd)
set supply = $&level
let current = i(vout)
set idle = $&current

* one leg at a time, then all six
foreach k 0 1 2 3 4 5
  alter ven$k dc = $supply
  op
  let current = i(vout)
  set sink$k = $&current
  alter ven$k dc = 0
end
foreach k 0 1 2 3 4 5
  alter ven$k dc = $supply
end
op
let current = i(vout)
set sink_all = $&current

* a leg's error in half units; the worst code enables every leg that errs one way
let half = 65n/2
let error_leg0 = ($sink0 - $idle)/half - 1
let error_leg1 = ($sink1 - $idle)/half - 2
let error_leg2 = ($sink2 - $idle)/half - 4
let error_leg3 = ($sink3 - $idle)/half - 8
let error_leg4 = ($sink4 - $idle)/half - 16
let error_leg5 = ($sink5 - $idle)/half - 32
let excess = 0
let shortfall = 0
foreach k 0 1 2 3 4 5
  let excess = excess + 0.5*(error_leg$k + abs(error_leg$k))
  let shortfall = shortfall + 0.5*(abs(error_leg$k) - error_leg$k)
end
let worst_code_error_half_units = 0.5*(excess + shortfall + abs(excess - shortfall))
let sink_63_half_units = ($sink_all - $idle)/half
let ratio_63_to_leg0 = ($sink_all - $idle)/($sink0 - $idle)
let legs_sum = $sink0 + $sink1 + $sink2 + $sink3 + $sink4 + $sink5 - 6*$idle
let superposition_error_pct = 100*abs(($sink_all - $idle)/legs_sum - 1)
let leak_na = $idle*1e9
print error_leg0 error_leg1 error_leg2 error_leg3 error_leg4 error_leg5
print excess
print shortfall
print worst_code_error_half_units
print sink_63_half_units
print ratio_63_to_leg0
print superposition_error_pct
print leak_na
.endc
.end
