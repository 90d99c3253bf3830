"""Parameters of the real-number model from block simulations at one corner, and its Icarus runs."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

import orthem

MODEL = orthem.ROOT / "model" / "orthem_model.sv"
CORE = orthem.ROOT / "spice" / "orthem_core.spice"

# the model's plusargs, in the order of the model's source, with their units
PARAMETERS = {
    "alpha": "1/K",
    "alpha_curvature": "1/K2",
    "i_t": "A",
    "rf": "Ohm",
    "k": "1",
    "degeneration": "1",
    "i_os": "A",
    "i_u": "A",
    "trim_weight_r": "1",
    "vref": "V",
    "vw": "V",
    "vout_min": "V",
    "vout_max": "V",
    "tau": "s",
    "i_trip": "A",
}

ALPHA_STEP_K = 1.0
CURVATURE_STEP_K = 5.0
TEMPERATURES = int(round(2 * CURVATURE_STEP_K / ALPHA_STEP_K)) + 1
PROBE_V = 1e-3
GATE_PROBE_V = 5e-3
LOAD_PROBE = 0.01
GAIN_CURRENTS_A = (-0.75e-6, 0.75e-6, 0.25e-6)
SWING_CURRENTS_A = (-8e-6, 8e-6, 1e-6)
STEP_AT_S = 1e-6
STEP_EDGE_S = 10e-9
STEP_CURRENT_A = 0.1e-6
STEP_STOP_S = 4e-6
SIMULATION_MINUTES = 10
ICARUS_SECONDS = 600

PRINTED = re.compile(r"^(\w+) = (\S+)$", re.M)


class ModelError(orthem.BenchError):
    pass


# reading what ngspice printed

def printed(log, names):
    """The values that a deck printed as 'name = value', each exactly once."""
    found = {}
    for name, text in PRINTED.findall(log):
        if name in names:
            if name in found:
                raise ModelError(f"{name} is printed twice")
            try:
                found[name] = float(text)
            except ValueError:
                raise ModelError(f"{name} = {text} is no number") from None
            if not math.isfinite(found[name]):
                raise ModelError(f"{name} is {text}")
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"the deck printed no {', '.join(missing)}")
    return found


def print_lines(pairs):
    """Control lines that print each (name, expression) as 'name = value'."""
    lines = []
    for name, expression in pairs:
        lines += [f"let {name} = {expression}", f"print {name}"]
    return lines


# the decks

def bench_supply(run):
    """Supply and reference current through source impedances, as orthem.sensor has them."""
    return [f"vsupply vdd_source 0 {run.vdd:.4f}", "rsupply vdd_source vdd 0.5",
            f"iref vdd iref_pin {orthem.IREF}", "riref vdd iref_pin 100meg", "ciref iref_pin 0 2p",
            "xladder vdd 0 ib_w vg vref vh vl ib_r ot_ladder",
            f"rvref vref 0 {orthem.VREF_LOAD[0]}", f"cvref vref 0 {orthem.VREF_LOAD[1]}"]


FRONT_END_PRINTS = {
    "fe_vg": "v(vg)", "fe_vref": "v(vref)", "fe_vh": "v(vh)", "fe_vl": "v(vl)",
    "fe_dr": "v(dr)", "fe_dn": "v(dn)",
    "fe_gate_n": "v(tgn)", "fe_source_n": "v(tsn)", "fe_drain_n": "v(tdn)",
    "fe_gate_r": "v(tgr)", "fe_source_r": "v(tsr)", "fe_drain_r": "v(tdr)",
    "fe_current_n": "i(vsense_n)", "fe_current_r": "i(vsense_r)", "fe_mirror": "i(vmirror)",
}


def front_end(run):
    """Bias, ladder, load and both transducers on their wires, with DN held at VREF as the TIA
    holds it: the tail current, the operating point and the current left over at DN."""
    lines = [f".include \"{CORE}\"", *bench_supply(run),
             "xbias vdd 0 iref_pin tail vdd 0 vdd vdd ib_w vbn vcn bias_ok ib_r ib_a ib_d1 ib_d2 ib_d3 itrim ot_bias",
             "xalpha vdd 0 ib_a ib_d1 ib_d2 ib_d3 itrim ot_alpha",
             "edn dn 0 vref 0 1",
             "xload vdd dr dn_load ot_load",
             "vmirror dn_load dn 0",
             "xwire_dn dn tdn 0 ot_wire", "xwire_gn vg tgn 0 ot_wire", "xwire_sn tail tsn 0 ot_wire",
             "xwire_dr dr tdr 0 ot_wire", "xwire_gr vg tgr 0 ot_wire", "xwire_sr tail tsr 0 ot_wire",
             "vsense_n tdn drain_n 0", "vsense_r tdr drain_r 0",
             "xtransducer_n drain_n tgn tsn 0 ot_transducer",
             "xtransducer_r drain_r tgr tsr 0 ot_transducer",
             ".control", "op", *print_lines(FRONT_END_PRINTS.items()), ".endc"]
    return printed(run.ngspice("model_front_end", "\n".join(lines), SIMULATION_MINUTES), FRONT_END_PRINTS)


def transducer(run, point):
    """Each kit transducer alone at its operating point: the N device's current from five kelvin
    below the corner temperature to five above, and both devices' source and drain conductances."""
    temp = run.temp
    lines = [
        "xn drain_n gate_n source_n 0 ot_transducer",
        f"vdrain_n drain_n 0 {point['fe_drain_n']:.9f}", f"vgate_n gate_n 0 {point['fe_gate_n']:.9f}",
        f"vsource_n source_n 0 {point['fe_source_n']:.9f}",
        "xr drain_r gate_r source_r 0 ot_transducer",
        f"vdrain_r drain_r 0 {point['fe_drain_r']:.9f}", f"vgate_r gate_r 0 {point['fe_gate_r']:.9f}",
        f"vsource_r source_r 0 {point['fe_source_r']:.9f}",
        ".control",
        f"dc temp {temp - CURVATURE_STEP_K:g} {temp + CURVATURE_STEP_K:g} {ALPHA_STEP_K:g}",
        *print_lines([("temperatures", "length(i(vdrain_n))"),
                      ("far_cold_n", "-i(vdrain_n)[0]"), ("cold_n", f"-i(vdrain_n)[{TEMPERATURES // 2 - 1}]"),
                      ("centre_n", f"-i(vdrain_n)[{TEMPERATURES // 2}]"),
                      ("warm_n", f"-i(vdrain_n)[{TEMPERATURES // 2 + 1}]"),
                      ("far_warm_n", f"-i(vdrain_n)[{TEMPERATURES - 1}]")]),
    ]
    names = ["temperatures", "far_cold_n", "cold_n", "centre_n", "warm_n", "far_warm_n"]
    gate = point["fe_gate_n"]
    for name, probe in (("low", -GATE_PROBE_V), ("high", GATE_PROBE_V)):
        lines += [f"alter vgate_n dc = {gate + probe:.9f}",
                  f"dc temp {temp - ALPHA_STEP_K:g} {temp + ALPHA_STEP_K:g} {ALPHA_STEP_K:g}",
                  *print_lines([(f"temperatures_{name}", "length(i(vdrain_n))"),
                                (f"cold_{name}_n", "-i(vdrain_n)[0]"), (f"centre_{name}_n", "-i(vdrain_n)[1]"),
                                (f"warm_{name}_n", "-i(vdrain_n)[2]")])]
        names += [f"temperatures_{name}", f"cold_{name}_n", f"centre_{name}_n", f"warm_{name}_n"]
    lines.append(f"alter vgate_n dc = {gate:.9f}")
    for side in ("n", "r"):
        for terminal in ("source", "drain"):
            level = point[f"fe_{terminal}_{side}"]
            for name, probe in (("low", -PROBE_V), ("high", PROBE_V)):
                lines += [f"alter v{terminal}_{side} dc = {level + probe:.9f}", "op",
                          *print_lines([(f"{terminal}_{side}_{name}", f"-i(vdrain_{side})")])]
                names.append(f"{terminal}_{side}_{name}")
            lines.append(f"alter v{terminal}_{side} dc = {level:.9f}")
    lines.append(".endc")
    found = printed(run.ngspice("model_transducer", "\n".join(lines), SIMULATION_MINUTES), names)
    if found["temperatures"] != TEMPERATURES:
        raise ModelError(f"the temperature sweep gave {found['temperatures']:g} points, not {TEMPERATURES}")
    for name in ("low", "high"):
        if found[f"temperatures_{name}"] != 3:
            raise ModelError(f"the temperature sweep at the {name} gate gave {found[f'temperatures_{name}']:g} points, not 3")
    found["slope_n"] = math.log(found["centre_high_n"] / found["centre_low_n"]) / (2 * GATE_PROBE_V)
    found["alpha_slope_n"] = (math.log(found["warm_high_n"] / found["cold_high_n"])
                              - math.log(found["warm_low_n"] / found["cold_low_n"])) / (4 * ALPHA_STEP_K * GATE_PROBE_V)
    found.update({f"gs_{side}": (found[f"source_{side}_low"] - found[f"source_{side}_high"]) / (2 * PROBE_V)
                  for side in ("n", "r")})
    found.update({f"gds_{side}": (found[f"drain_{side}_high"] - found[f"drain_{side}_low"]) / (2 * PROBE_V)
                  for side in ("n", "r")})
    return found


def load(run, point):
    """ot_load alone, DR drawn by the R transducer's current and DN at its voltage: the
    output-to-diode ratio, large and incremental, and the diode's resistance."""
    current = point["fe_current_r"]
    lines = [f"vsupply vdd_source 0 {run.vdd:.4f}", "rsupply vdd_source vdd 0.5",
             "xload vdd dr dn_load ot_load", "vmirror dn_load dn 0", f"vdn dn 0 {point['fe_dn']:.9f}",
             f"isink dr 0 {current:.6e}",
             ".control"]
    for name, share in (("low", 1 - LOAD_PROBE), ("mid", 1.0), ("high", 1 + LOAD_PROBE)):
        lines += [f"alter isink dc = {current * share:.9e}", "op",
                  *print_lines([(f"mirror_{name}", "i(vmirror)"), (f"dr_{name}", "v(dr)")])]
    lines.append(".endc")
    found = printed(run.ngspice("model_load", "\n".join(lines), SIMULATION_MINUTES),
                    ["mirror_low", "mirror_mid", "mirror_high", "dr_low", "dr_mid", "dr_high"])
    change = 2 * LOAD_PROBE * current
    return {"k": (found["mirror_high"] - found["mirror_low"]) / change,
            "k_dc": found["mirror_mid"] / current,
            "r_diode": (found["dr_low"] - found["dr_high"]) / change}


TRIM_WEIGHT_CODE = 8


def trim_weights(run):
    """The front end as front_end has it, with both trim arrays and the VREF replica's share
    of the trim current: what one unit on side N and one on side R move the current that holds
    DN at VREF, from codes -8, 0 and +8. VREF follows DR with the code, so DN moves with it, and
    a unit is worth a little more or less at DN than the bare ot_trim unit."""
    code = TRIM_WEIGHT_CODE
    lines = [f".include \"{CORE}\"", *bench_supply(run),
             "xbias vdd 0 iref_pin tail vdd 0 vdd vdd ib_w vbn vcn bias_ok ib_r ib_a ib_d1 ib_d2 ib_d3 itrim ot_bias",
             "xalpha vdd 0 ib_a ib_d1 ib_d2 ib_d3 itrim ot_alpha",
             "edn dn_hold 0 vref 0 1", "vhold dn_hold dn 0",
             "xload vdd dr dn ot_load",
             "xwire_dn dn tdn 0 ot_wire", "xwire_gn vg tgn 0 ot_wire", "xwire_sn tail tsn 0 ot_wire",
             "xwire_dr dr tdr 0 ot_wire", "xwire_gr vg tgr 0 ot_wire", "xwire_sr tail tsr 0 ot_wire",
             "xtransducer_n tdn tgn tsn 0 ot_transducer",
             "xtransducer_r tdr tgr tsr 0 ot_transducer"]
    enables = {side: " ".join(f"en_{side}{bit}" for bit in reversed(range(orthem.CODE_BITS))) for side in "nr"}
    lines += [f"xtrim_n 0 dn vbn vcn {enables['n']} ot_trim", f"xtrim_r 0 dr vbn vcn {enables['r']} ot_trim",
              f"xvtrim 0 vref vbn {enables['n']} {enables['r']} ot_vtrim"]
    lines += [f"ven_{side}{bit} en_{side}{bit} 0 0" for side in "nr" for bit in range(orthem.CODE_BITS)]
    lines += [".control", "op", *print_lines([("hold_code0", "i(vhold)")])]
    for side, label in (("n", "hold_code_n"), ("r", "hold_code_r")):
        lines += [f"alter ven_{s}{bit} dc = {run.vdd * ((code >> bit) & 1) if s == side else 0:.4f}"
                  for s in "nr" for bit in range(orthem.CODE_BITS)]
        lines += ["op", *print_lines([(label, "i(vhold)")])]
    lines += [".endc"]
    names = ["hold_code0", "hold_code_n", "hold_code_r"]
    found = printed(run.ngspice("model_trim_weights", "\n".join(lines), SIMULATION_MINUTES), names)
    return unit_weights(found["hold_code0"], found["hold_code_n"], found["hold_code_r"], code)


def unit_weights(hold_code0, hold_code_n, hold_code_r, code=TRIM_WEIGHT_CODE):
    """The current that one unit on side N and one on side R move at DN, from the holding
    current at code 0 and at `code` units on either side. Side N sinks from DN, so the holder
    gives more; side R draws the load diode, whose mirror then gives more, so the holder gives
    less."""
    values = (hold_code0, hold_code_n, hold_code_r)
    if not all(math.isfinite(value) for value in values) or code <= 0:
        raise ModelError(f"holding currents {values} at code {code} give no trim weights")
    side_n, side_r = (hold_code_n - hold_code0) / code, (hold_code0 - hold_code_r) / code
    if not (side_n > 0 and side_r > 0):
        raise ModelError(f"a unit moves DN's holding current by {side_n:.4g} A on side N and "
                         f"{-side_r:.4g} A on side R, not in opposite directions")
    return side_n, side_r


def trim(run):
    """One ot_trim array biased by ot_bias with OUT held at VREF: its sink current at codes 0 and 63."""
    lines = [*bench_supply(run),
             "xbias vdd 0 iref_pin vdd vdd 0 vdd vdd ib_w vbn vcn bias_ok ib_r ib_a ib_d1 ib_d2 ib_d3 itrim ot_bias",
             "xalpha vdd 0 ib_a ib_d1 ib_d2 ib_d3 itrim ot_alpha",
             "eout out_hold 0 vref 0 1", "vsense out_hold out_source 0", "rout out_source out 100"]
    for bit in reversed(range(orthem.CODE_BITS)):
        lines += [f"ven{bit} en{bit}_source 0 0", f"ren{bit} en{bit}_source en{bit} 1k"]
    lines += ["xtrim 0 out vbn vcn " + " ".join(f"en{bit}" for bit in reversed(range(orthem.CODE_BITS))) + " ot_trim",
              ".control", "op", *print_lines([("sink_code0", "i(vsense)")])]
    lines += [f"alter ven{bit} dc = {run.vdd:.4f}" for bit in range(orthem.CODE_BITS)]
    lines += ["op", *print_lines([("sink_code63", "i(vsense)")]), ".endc"]
    found = printed(run.ngspice("model_trim", "\n".join(lines), SIMULATION_MINUTES), ["sink_code0", "sink_code63"])
    return (found["sink_code63"] - found["sink_code0"]) / 63


def tia(run):
    """ot_tia with its bias, VREF from the ladder, its input fed at the far end of DN's wire and
    its output into 10 pF and both comparators: input-current sweeps and a current step."""
    low, high, step = GAIN_CURRENTS_A
    swing_low, swing_high, swing_step = SWING_CURRENTS_A
    edge_end = STEP_AT_S + STEP_EDGE_S / 2
    edge_start = STEP_AT_S - STEP_EDGE_S / 2
    lines = [f".include \"{CORE}\"", *bench_supply(run),
             "xbias vdd 0 iref_pin vdd ib_tia1 ib_tia2 ib_cmph ib_cmpl ib_w vbn vcn bias_ok ib_r ib_a ib_d1 ib_d2 ib_d3 itrim ot_bias",
             "xalpha vdd 0 ib_a ib_d1 ib_d2 ib_d3 itrim ot_alpha",
             "xtia vdd 0 dn vref vout dn ib_tia1 ib_tia2 ot_tia",
             "xwire_dn dn tdn 0 ot_wire",
             f"isignal tdn 0 dc 0 pwl(0 0 {edge_start:.6g} 0 {edge_end:.6g} {STEP_CURRENT_A:g})",
             f"cvout vout 0 {orthem.VOUT_LOAD}",
             "xcmp_h vdd 0 vout vh ib_cmph above ot_cmp", "xcmp_l vdd 0 vl vout ib_cmpl below ot_cmp",
             "cabove above 0 5f", "cbelow below 0 5f",
             ".control",
             f"dc isignal {low:g} {high:g} {step:g}", "wrdata model_tia_gain.txt v(vout) v(vref)",
             f"dc isignal {swing_low:g} {swing_high:g} {swing_step:g}",
             *print_lines([("swing_low", "vecmin(v(vout))"), ("swing_high", "vecmax(v(vout))")]),
             f"tran 5n {STEP_STOP_S:g}", "wrdata model_tia_step.txt v(vout)",
             ".endc"]
    found = printed(run.ngspice("model_tia", "\n".join(lines), SIMULATION_MINUTES), ["swing_low", "swing_high"])
    gain = read_columns(run.folder / "model_tia_gain.txt", 2)
    rf, _ = orthem.line_fit(gain[:, 0], gain[:, 1] - gain[:, 3])
    response = read_columns(run.folder / "model_tia_step.txt", 1)
    tau = time_constant(response[:, 0], response[:, 1], STEP_AT_S)
    return {"rf": rf, "vout_min": found["swing_low"], "vout_max": found["swing_high"], "tau": tau}


def read_columns(path, count):
    """A wrdata file of `count` vectors: 2 * count columns, at least three rows."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ModelError(f"{path}: {error}") from None
    if data.shape[0] < 3 or data.shape[1] != 2 * count or not np.all(np.isfinite(data)):
        raise ModelError(f"{path} holds {data.shape} values, not {2 * count} finite columns")
    return data


# measurements

def time_constant(time, value, step_at):
    """Time from a step to 63.2 % of the response's final change. The last tenth of the run
    must have settled to 1 % of that change."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.size < 10 or time.size != value.size or not np.all(np.isfinite(value)):
        raise ModelError("a step response needs at least ten finite samples of equal count")
    if not time[0] < step_at < time[-1]:
        raise ModelError(f"the step at {step_at:g} s lies outside the run")
    before = float(np.interp(step_at, time, value))
    tail = time >= time[-1] - 0.1 * (time[-1] - time[0])
    final = float(value[tail].mean())
    change = final - before
    if abs(change) < 1e-6 or np.ptp(value[tail]) > 0.01 * abs(change):
        raise ModelError(f"the response moves {change:.3g} V and has not settled by the end of the run")
    level = before + (1 - math.exp(-1)) * change
    found = [x for x, _ in orthem.crossings(time, value, level) if x > step_at]
    if not found:
        raise ModelError("the response never reaches 63 % of its change")
    return found[0] - step_at


def wire_resistance(text):
    """The resistance of one transducer wire from the core's ot_wire subcircuit."""
    match = re.search(r"(?ims)^\.subckt\s+ot_wire\b.*?^\.ends", text)
    if not match:
        raise ModelError("the core netlist has no ot_wire subcircuit")
    values = re.findall(r"(?im)^r\w*\s+\S+\s+\S+\s+(\S+)\s*$", match.group(0))
    if len(values) != 1:
        raise ModelError(f"ot_wire holds {len(values)} resistors, not one")
    try:
        value = float(values[0])
    except ValueError:
        raise ModelError(f"the wire resistance {values[0]} is no plain number") from None
    if not value > 0:
        raise ModelError(f"the wire resistance is {value} ohm")
    return value


def degeneration(source_conductance, wire, drain_conductance, diode):
    """Gain left to the pair by its source wires and by the R drain's load diode: with the tail
    current fixed and DN held, a current change on side R moves DR by -rd times it, and the R
    transducer's gds feeds that back, so the differential current is divided by
    1 + gs*Rwire + gds*rd/2."""
    for name, value in (("gs", source_conductance), ("Rwire", wire), ("gds", drain_conductance), ("rd", diode)):
        if not (math.isfinite(value) and value >= 0):
            raise ModelError(f"{name} = {value} cannot be a conductance or a resistance")
    return 1 / (1 + source_conductance * wire + drain_conductance * diode / 2)


def trim_weight_r(ratio, gain, drain_conductance, diode):
    """What one R-side trim unit is worth at DN against one N-side unit. Its current enters the
    diode, so the mirror copies it with ratio k, but DR falls by rd times it and the R transducer's
    gds hands gds*rd of it back through the pair with the pair's gain g, against it."""
    for name, value in (("k", ratio), ("g", gain), ("gds", drain_conductance), ("rd", diode)):
        if not (math.isfinite(value) and value >= 0):
            raise ModelError(f"{name} = {value} cannot serve for the R-side trim weight")
    return ratio - gain * drain_conductance * diode


def block_parameters(run, details=None):
    """The model's parameters at the run's corner, from block simulations only. With a dict as
    details, the intermediate figures are put into it too."""
    point = front_end(run)
    device = transducer(run, point)
    mirror = load(run, point)
    unit = trim(run)
    side_n, side_r = trim_weights(run)
    amplifier = tia(run)
    wire = wire_resistance(CORE.read_text())

    alpha = math.log(device["warm_n"] / device["cold_n"]) / (2 * ALPHA_STEP_K)

    # In the pair the tail holds the sum of the two currents, so the shared gate-source voltage
    # falls as one device warms, and alpha moves with it. The log ratio's curvature is therefore
    # the device's own d2 ln Id/dT2 less alpha * (d alpha/dV) / (d ln Id/dV).
    curvature = (math.log(device["far_warm_n"] * device["far_cold_n"] / device["centre_n"] ** 2) / CURVATURE_STEP_K ** 2
                 - alpha * device["alpha_slope_n"] / device["slope_n"])

    # The gain takes the mirror's incremental ratio, since its large-signal ratio (0.35 %
    # higher at typical) is already inside i_os.
    source_conductance = (device["gs_n"] + device["gs_r"]) / 2
    loss = degeneration(source_conductance, wire, device["gds_r"], mirror["r_diode"])
    params = {
        "alpha": alpha,
        "alpha_curvature": curvature,
        "i_t": point["fe_current_n"] + point["fe_current_r"],
        "rf": amplifier["rf"],
        "k": mirror["k"],
        "degeneration": loss,
        "i_os": point["fe_current_n"] - point["fe_mirror"],
        "i_u": side_n,
        "trim_weight_r": side_r / side_n,
        "vref": point["fe_vref"],
        "vw": (point["fe_vh"] - point["fe_vl"]) / 2,
        "vout_min": amplifier["vout_min"],
        "vout_max": amplifier["vout_max"],
        "tau": amplifier["tau"],
        "i_trip": bias_trip(run),
    }
    check(params)
    if details is not None:
        details.update({
            "gs_s": source_conductance, "gds_r_s": device["gds_r"], "gds_n_s": device["gds_n"],
            "r_diode_ohm": mirror["r_diode"], "r_wire_ohm": wire, "k_dc": mirror["k_dc"],
            "i_unit_a": unit,
            "trim_weight_r_without_vref": trim_weight_r(mirror["k"], (1 + mirror["k"]) / 2 * loss,
                                                        device["gds_r"], mirror["r_diode"]),
            "dr_v": point["fe_dr"], "dn_v": point["fe_dn"], "tail_v": point["fe_source_n"],
            "vg_v": point["fe_vg"], "vh_v": point["fe_vh"], "vl_v": point["fe_vl"],
        })
    return params


# the parameter file and the plusargs

def check(params):
    """Every parameter present, known and finite."""
    unknown = sorted(set(params) - set(PARAMETERS))
    missing = [name for name in PARAMETERS if name not in params]
    if unknown or missing:
        raise ModelError(f"parameters unknown: {unknown or 'none'}; missing: {missing or 'none'}")
    for name, value in params.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"parameter {name} is {value!r}")


def write_parameters(params, path):
    check(params)
    lines = [f"{name} {params[name]:.10g} {unit}" for name, unit in PARAMETERS.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """The file that write_parameters writes: one 'name value unit' line for every parameter."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"parameter file {path} is missing")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 3:
            raise ModelError(f"{path}:{number}: '{line}' is not 'name value unit'")
        name, text, unit = fields
        if name not in PARAMETERS:
            raise ModelError(f"{path}:{number}: unknown parameter {name}")
        if unit != PARAMETERS[name]:
            raise ModelError(f"{path}:{number}: {name} is in {unit}, not {PARAMETERS[name]}")
        if name in params:
            raise ModelError(f"{path}:{number}: {name} appears twice")
        try:
            params[name] = float(text)
        except ValueError:
            raise ModelError(f"{path}:{number}: {name} = {text} is no number") from None
    check(params)
    return params


def plusargs(params):
    check(params)
    return [f"+{name}={params[name]:.10g}" for name in PARAMETERS]


# Icarus

def run_model(folder, testbench, params, sources=(), name="model"):
    """Compile the model with a testbench (and any other sources) in Icarus, run it with the
    parameters as plusargs and return what it printed. A failed compile or run raises."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise ModelError(f"{tool} is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{name}.vvp"
    files = [str(MODEL), *map(str, sources), str(testbench)]
    try:
        built = subprocess.run(["iverilog", "-g2012", "-o", str(image), *files], capture_output=True, text=True,
                               timeout=ICARUS_SECONDS)
        if built.returncode != 0:
            raise ModelError(f"iverilog failed on {name}: {(built.stdout + built.stderr).strip()}")
        done = subprocess.run(["vvp", "-n", str(image), *plusargs(params)], cwd=folder, capture_output=True,
                              text=True, timeout=ICARUS_SECONDS)
    except subprocess.TimeoutExpired:
        raise ModelError(f"Icarus run {name} timed out after {ICARUS_SECONDS} s") from None
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    if done.returncode != 0 or re.search(r"^(FATAL|ERROR)", text, re.M):
        raise ModelError(f"Icarus run {name} failed (exit {done.returncode}); see {folder / (name + '.log')}")
    return text


# BIAS_OK

TRIP_SWEEP_A = (0.0, 6e-6, 0.01e-6)


def bias_trip(run):
    """ot_bias alone, its outputs sinking from the supply: the reference current at which BIAS_OK
    rises through half the supply on a DC sweep of IREF from zero."""
    low, high, step = TRIP_SWEEP_A
    lines = [f"vsupply vdd_source 0 {run.vdd:.4f}", "rsupply vdd_source vdd 0.5",
             f"iref vdd iref_pin {orthem.IREF}", "riref vdd iref_pin 100meg", "ciref iref_pin 0 2p",
             "xbias vdd 0 iref_pin vdd vdd 0 vdd vdd vdd vbn vcn bias_ok vdd vdd 0 vdd 0 itrim ot_bias",
             "cbias_ok bias_ok 0 5f",
             ".control", f"dc iref {low:g} {high:g} {step:g}", "wrdata model_bias_ok.txt v(bias_ok)", ".endc"]
    run.ngspice("model_bias_ok", "\n".join(lines), SIMULATION_MINUTES)
    sweep = read_columns(run.folder / "model_bias_ok.txt", 1)
    return trip_current(sweep[:, 0], sweep[:, 1], run.vdd)


def trip_current(current, level, vdd):
    """The one current at which a logic output rises through half the supply. The output must
    start as a clean low (below 30 % of the supply) and end as a clean high (above 70 %)."""
    current, level = np.asarray(current, float), np.asarray(level, float)
    if current.size < 3 or current.size != level.size or not np.all(np.isfinite(level)):
        raise ModelError("a trip sweep needs at least three finite points of equal count")
    if not np.all(np.diff(current) > 0):
        raise ModelError("a trip sweep must rise in current")
    if level[0] > 0.3 * vdd or level[-1] < 0.7 * vdd:
        raise ModelError(f"BIAS_OK runs from {level[0]:.3f} V to {level[-1]:.3f} V, not from a clean low "
                         f"to a clean high")
    found = orthem.crossings(current, level, vdd / 2)
    if len(found) != 1 or found[0][1] < 0:
        raise ModelError(f"BIAS_OK crosses half the supply {len(found)} times, not once rising")
    return found[0][0]
