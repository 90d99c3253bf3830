* Orthem ot_tia margin: loop gain of the TIA alone into 10 pF, Tian probe between FB and INN

* supply through its source impedance
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5

xtia vdd 0 inn inp out fb ib1 ib2 ot_tia

* bias currents as ot_bias gives them: 10 uA out of the pair's tail, 5 uA into the sink diode
itail ib1 0 10u
ribias1 ib1 0 100meg
isink vdd ib2 5u
ribias2 vdd ib2 100meg

* INP on the VREF level, moved by the control section over VREF's range at the corners
vinp inp 0 1.1

* output load of the whole sensor
cvout out 0 10p

* loop break: series voltage probe and shunt current probe on the INN side; nothing but the
* block's own extracted capacitance sits on INN, so the feedback factor is one at the crossover
vprobe inn fb dc 0 ac 1
iprobe 0 inn dc 0 ac 0

.control
set levels = ( 0.83 1.1 1.37 )
set names = ( low middle high )
let least = vector(3)
set index = 0
foreach level $levels
  let next = $index + 1
  set name = $names[$&next]
  alter vinp dc = $level
  op
  let offset_mv = 1e3 * (v(out) - v(inp))
  echo "offset_{$name}_mv = $&offset_mv"

  * voltage and current return ratios, combined into the loop gain
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 40 1 1g
  set voltage_plot = $curplot
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 1 1g
  let tv = -{$voltage_plot}.v(fb) / {$voltage_plot}.v(inn)
  let ti = i(vprobe) / (1 - i(vprobe))
  let t = (tv * ti - 1) / (tv + ti + 2)
  let tdb = db(t)
  let tph = cph(t) * 180 / pi
  meas ac unity_hz when tdb=0 fall=1
  meas ac phase_at_unity find tph at=unity_hz
  * cph can unwrap past the second-stage poles, so take the phase into (-360, 0]
  let margin = 180 + phase_at_unity - 360 * ceil(phase_at_unity / 360)
  let gain = tdb[0]
  let unity_mhz = unity_hz / 1e6
  echo "phase_margin_{$name}_deg = $&margin"
  echo "unity_gain_{$name}_mhz = $&unity_mhz"
  echo "loop_gain_{$name}_db = $&gain"
  let least[$index] = margin
  set index = $&next
end

let phase_margin_deg = vecmin(least)
print phase_margin_deg
.endc
.end
