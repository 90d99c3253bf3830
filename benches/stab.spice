* Orthem stab: loop gain of ot_tia in place into 10 pF, Tian probe between FB and DN
.include ../spice/orthem_core.spice

* supply and reference current through source impedances
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5
iref vdd iref_pin 5u
riref vdd iref_pin 100meg
ciref iref_pin 0 2p

xcore vdd 0 iref_pin vout vref above below dn fb
+ en_n5 en_n4 en_n3 en_n2 en_n1 en_n0 en_r5 en_r4 en_r3 en_r2 en_r1 en_r0
+ tdn tgn tsn tdr tgr tsr bias_ok orthem_core
xtransducer_n tdn tgn tsn 0 ot_transducer
xtransducer_r tdr tgr tsr 0 ot_transducer

* trim pins, moved by the control section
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

* loads
cvout vout 0 10p
rvref vref 0 10meg
cvref vref 0 10p
cabove above 0 5f
cbelow below 0 5f

* loop break: series voltage probe and shunt current probe on the DN side
vprobe dn fb dc 0 ac 1
iprobe 0 dn dc 0 ac 0

* replica of the near transducer for alpha, and the temperature as a voltage
xalpha alpha_d alpha_g alpha_s 0 ot_transducer
valpha_d alpha_d 0 0.9
valpha_g alpha_g 0 0.9
valpha_s alpha_s 0 0.4
btemperature temperature 0 v=temper

.control
* code 0
op
let supply = v(vdd_source)
let error0 = v(vout) - v(vref)
let tail = @m.xtransducer_n.xm1.msky130_fd_pr__nfet_01v8[id] + @m.xtransducer_r.xm1.msky130_fd_pr__nfet_01v8[id]
set error0 = $&error0
let feedback0 = i(vprobe)
set feedback0 = $&feedback0
set tail = $&tail
set supply = $&supply
set corner_temp = $&v(temperature)
alter valpha_d dc = v(tdn)
alter valpha_g dc = v(tgn)
alter valpha_s dc = v(tsn)

* alpha of the replica at the near transducer's bias
let low = $corner_temp - 1
let high = $corner_temp + 1
dc temp $&low $&high 1
let alpha = (ln(-i(valpha_d)[2]) - ln(-i(valpha_d)[0])) / 2
set alpha = $&alpha

* step and unit current from code +8 (leg 3 of side R); with DN held, the legs' current all
* returns through Rf and so through vprobe, and no probe inside the drawn trim array is needed
alter ven_r3 dc = $supply
op
let step = ($error0 - (v(vout) - v(vref))) / 8
let unit = abs(i(vprobe) - $feedback0) / 8
alter ven_r3 dc = 0

* codes that put VOUT near the ends of the +-5 K span, at 2 Iu / (IT alpha) a code
let null = $error0 / step
let span = 5 * $tail * $alpha / (2 * unit)
let top = floor(null - span + 0.5)
let bottom = floor(null + span + 0.5)
let top = (top gt -63) * top - 63 * (top le -63)
let bottom = (bottom lt 63) * bottom + 63 * (bottom ge 63)
set codes = ( 0 $&top $&bottom )
let alpha_pct_per_k = 100 * $alpha
let trim_unit_na = 1e9 * unit
let span_codes = span
let null_code = null
print alpha_pct_per_k trim_unit_na span_codes null_code

set index = 0
foreach role zero top bottom
  * trim pins
  let next = $index + 1
  set index = $&next
  let code = $codes[$index]
  let side_r = $supply * (code gt 0)
  let side_n = $supply * (code lt 0)
  foreach k 0 1 2 3 4 5
    let bit = floor(abs(code) / 2^$k) - 2 * floor(abs(code) / 2^($k + 1))
    alter ven_r$k dc = side_r * bit
    alter ven_n$k dc = side_n * bit
  end
  op
  let output = 1e3 * (v(vout) - v(vref))
  echo "code_{$role} = $codes[$index]"
  echo "output_{$role}_mv = $&output"

  * voltage and current return ratios, combined into the loop gain
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 40 1 1g
  set voltage_plot = $curplot
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 1 1g
  let tv = -{$voltage_plot}.v(fb) / {$voltage_plot}.v(dn)
  let ti = i(vprobe) / (1 - i(vprobe))
  let t = (tv * ti - 1) / (tv + ti + 2)
  let tdb = db(t)
  let tph = cph(t) * 180 / pi
  meas ac unity_gain_{$role}_hz when tdb=0 fall=1
  meas ac phase_at_unity_{$role} find tph at=unity_gain_{$role}_hz
  * cph unwraps upwards through the second-stage poles here, so take the phase into (-360, 0]
  let margin = 180 + phase_at_unity_{$role} - 360 * ceil(phase_at_unity_{$role} / 360)
  let gain = tdb[0]
  echo "phase_margin_{$role}_deg = $&margin"
  echo "loop_gain_{$role}_db = $&gain"
  set margin_{$role} = $&margin
end

* least of the three
let least = vector(3)
let least[0] = $margin_zero
let least[1] = $margin_top
let least[2] = $margin_bottom
let phase_margin_deg = vecmin(least)
print phase_margin_deg
.endc
.end
