* Orthem stab: loop gain of ot_tia in place into 10 pF, Tian probe between FB and DN
.include ../spice/orthem_core.spice

* supply and reference current through source impedances
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5
iref vdd iref_pin 5u
riref vdd iref_pin 100meg
ciref iref_pin 0 2p

xcore vdd 0 iref_pin vout vref above below dn fb
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ tdn tgn tsn tdr tgr tsr orthem_core
xtransducer_n tdn tgn tsn 0 ot_transducer
xtransducer_r tdr tgr tsr 0 ot_transducer

* loads
cvout vout 0 10p
rvref vref 0 10meg
cvref vref 0 10p
cabove above 0 5f
cbelow below 0 5f

* loop break: series voltage probe and shunt current probe on the DN side
vprobe dn fb dc 0 ac 1
iprobe 0 dn dc 0 ac 0

.control
op
ac dec 40 1 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1 1g

* voltage and current return ratios, combined into the loop gain
let tv = -ac1.v(fb)/ac1.v(dn)
let ti = ac2.i(vprobe)/(1 - ac2.i(vprobe))
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = cph(t)*180/pi
meas ac unity_gain_hz when tdb=0 fall=1
meas ac phase_at_unity find tph at=unity_gain_hz
* cph unwraps upwards through the second-stage poles here, so take the phase into (-360, 0]
let phase_margin_deg = 180 + phase_at_unity - 360*ceil(phase_at_unity/360)
let loop_gain_db = tdb[0]
print phase_margin_deg loop_gain_db
.endc
.end
