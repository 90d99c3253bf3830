"""Shared code of the Orthem command benches: ngspice runs, the transducer fit, measures."""

import math
import os
import queue
import re
import sys
import subprocess
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
LIB = ROOT / "benches" / "lib"

# transducer fit ranges (D9)
TAIL_CURRENT = 10e-6
FIT_CURRENTS = (0.2 * TAIL_CURRENT, 0.8 * TAIL_CURRENT)
FIT_OFFSETS_K = 40.0
FIT_SOURCE_BULK = (0.2, 0.3, 0.4, 0.5, 0.6, 0.7)
FIT_ORDER = (3, 2, 2)

# d_cosim only warns when its vectors and the co-simulated ports differ in width, so that counts too
ERROR_LINE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                        r"Timestep too small|no such command|Unable to open|Too (few|many) parameters|"
                        r"mismatched XSPICE/co-simulator", re.M)


class BenchError(RuntimeError):
    pass


class Run:
    """One bench run at one corner, in the folder that signoff gives it."""

    def __init__(self, folder=None, header=None, netlist=None, vdd=None, temp=None, corner=None):
        env = os.environ
        self.folder = Path(folder or env["SIGNOFF_DIR"])
        self.header = Path(header or env["SIGNOFF_HEADER"])
        self.netlist = Path(netlist or env["SIGNOFF_NETLIST"])
        self.vdd = float(vdd if vdd is not None else env["SIGNOFF_VDD"])
        self.temp = float(temp if temp is not None else env["SIGNOFF_TEMP"])
        self.corner = corner or env.get("SIGNOFF_CORNER", "")
        self.folder.mkdir(parents=True, exist_ok=True)
        spiceinit = self.folder / ".spiceinit"
        if not spiceinit.exists():
            spiceinit.write_text("set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\nset numdgt=10\n")

    def param(self, name, default):
        """A bench parameter that signoff sets from a row's `at` (SIGNOFF_<NAME>)."""
        return float(os.environ.get(f"SIGNOFF_{name.upper()}", default))

    def ngspice(self, name, body, minutes=30):
        """Run one deck; return its log. Any ngspice error or time-out raises."""
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text(f"* {name} at {self.corner}\n.include \"{self.header}\"\n.include \"{self.netlist}\"\n"
                        + body.strip() + "\n.end\n")
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True,
                                  timeout=60 * minutes, env=dict(os.environ, SPICE_USERINIT_DIR=str(self.folder)))
        except subprocess.TimeoutExpired:
            raise BenchError(f"ngspice {name} timed out after {minutes} minutes") from None
        text = done.stdout + done.stderr
        log.write_text(text)
        if done.returncode != 0 or ERROR_LINE.search(text):
            found = ERROR_LINE.search(text)
            raise BenchError(f"ngspice {name} failed (exit {done.returncode}): "
                             f"{found.group(0).strip() if found else 'no error line'}; see {log}")
        return text

    def drain_level(self):
        """Where the sensor holds both transducer drains at code 0: DR of an ot_load copy whose
        diode carries half the tail current. The TIA holds DN at VREF, a replica of that diode."""
        lines = ["xdrain vdd_drain drain drain ot_load", f"vdd_drain vdd_drain 0 {self.vdd:.4f}",
                 f"idrain drain 0 {TAIL_CURRENT:g}", ".control", "op", "echo \"drain_level $&v(drain)\"", ".endc"]
        log = self.ngspice("drain_level", "\n".join(lines))
        found = re.findall(r"^drain_level (\S+)$", log, re.M)
        if len(found) != 1:
            raise BenchError(f"the drain level was printed {len(found)} times, not once")
        level = float(found[0])
        if not 0.3 * self.vdd < level < self.vdd:
            raise BenchError(f"the load copy holds its drain at {level:.3f} V of a {self.vdd:.2f} V supply")
        return level

    def fit_transducer(self):
        """Fit the gate-referred temperature shift at this corner, with the drain where the sensor
        holds it; write and return its .param file."""
        drain = self.drain_level()
        steps = int(round(2 * FIT_OFFSETS_K / 10))
        lines = [
            "xfit d g s 0 ot_transducer",
            f"vd d 0 {drain:.4f}",
            "vs s 0 0.45",
            "vg g 0 1",
            ".control",
        ]
        for index, source_bulk in enumerate(FIT_SOURCE_BULK):
            lines += [f"alter vs dc = {source_bulk}",
                      f"dc vg {source_bulk + 0.2:.3f} {source_bulk + 1.0:.3f} 0.002 temp "
                      f"{self.temp - FIT_OFFSETS_K:g} {self.temp + FIT_OFFSETS_K:g} 10",
                      f"wrdata fit{index}.txt i(vd)"]
        lines += [".endc"]
        self.ngspice("transducer_fit", "\n".join(lines))
        curves = {}
        for index, source_bulk in enumerate(FIT_SOURCE_BULK):
            data = np.loadtxt(self.folder / f"fit{index}.txt")
            curves[source_bulk] = split_sweeps(data[:, 0] - source_bulk, -data[:, 1], steps + 1)
        offsets = np.linspace(-FIT_OFFSETS_K, FIT_OFFSETS_K, steps + 1)
        fit = fit_shift(curves, offsets)
        path = self.folder / "transducer_fit.spice"
        path.write_text(fit_params(fit))
        return path, fit


def split_sweeps(gate_source, current, count):
    """Cut a nested DC sweep (gate voltage inner, temperature outer) into `count` curves."""
    if len(gate_source) % count:
        raise BenchError(f"a nested sweep of {len(gate_source)} points does not split into {count} temperatures")
    size = len(gate_source) // count
    return [(gate_source[k * size:(k + 1) * size], current[k * size:(k + 1) * size]) for k in range(count)]


def gate_at_current(gate_source, current, wanted):
    """Gate-source voltage at which a rising drain-current curve reaches `wanted` (log interpolation)."""
    order = np.argsort(current)
    current, gate_source = current[order], gate_source[order]
    positive = current > 0
    if not positive.any():
        raise BenchError("the drain current never rises above zero")
    logs = np.log(current[positive])
    wanted = np.atleast_1d(wanted)
    if wanted.min() < current[positive].min() or wanted.max() > current[positive].max():
        raise BenchError("the wanted current lies outside the swept curve")
    return np.interp(np.log(wanted), logs, gate_source[positive])


def fit_shift(curves, offsets, currents=FIT_CURRENTS):
    """Least-squares fit of the gate shift s(dT, VGS, VSB) that makes a device at the corner
    temperature carry the current of the same device dT warmer.

    curves maps a source-bulk voltage to a list of (vgs, id) curves, one per offset, with the
    zero offset among them. Returns a dict with the coefficients c_ijk of
    dT^i * (VGS - vgs0)^j * (VSB - vsb0)^k and the fitted ranges, plus the residual in volts."""
    offsets = np.asarray(offsets, float)
    if not np.any(offsets == 0):
        raise BenchError("the fit needs the curve at the corner temperature itself")
    reference = int(np.flatnonzero(offsets == 0)[0])
    rows = []
    for source_bulk, sweeps in curves.items():
        if len(sweeps) != len(offsets):
            raise BenchError(f"{len(sweeps)} curves for {len(offsets)} offsets")
        base_vgs, base_id = sweeps[reference]
        for offset, (vgs, current) in zip(offsets, sweeps):
            if offset == 0:
                continue
            inside = (current >= currents[0]) & (current <= currents[1])
            if inside.sum() < 3:
                continue
            shift = gate_at_current(base_vgs, base_id, current[inside]) - vgs[inside]
            rows += [(offset, g, source_bulk, s) for g, s in zip(vgs[inside], shift)]
    if len(rows) < 50:
        raise BenchError(f"only {len(rows)} fit points lie between {currents[0]:g} and {currents[1]:g} A")
    data = np.array(rows)
    gate_lo, gate_hi = data[:, 1].min(), data[:, 1].max()
    bulk_lo, bulk_hi = data[:, 2].min(), data[:, 2].max()
    gate0, bulk0 = 0.5 * (gate_lo + gate_hi), 0.5 * (bulk_lo + bulk_hi)
    terms = [(i, j, k) for i in range(1, FIT_ORDER[0] + 1) for j in range(FIT_ORDER[1] + 1) for k in range(FIT_ORDER[2] + 1)]
    dt, x, y = data[:, 0], data[:, 1] - gate0, data[:, 2] - bulk0
    matrix = np.stack([dt ** i * x ** j * y ** k for i, j, k in terms], axis=1)
    scale = np.abs(matrix).max(axis=0)
    solution, *_ = np.linalg.lstsq(matrix / scale, data[:, 3], rcond=None)
    coefficients = solution / scale
    residual = data[:, 3] - matrix @ coefficients
    return {
        "terms": dict(zip(terms, coefficients)),
        "vgs0": gate0, "vgs_lo": gate_lo, "vgs_hi": gate_hi,
        "vsb0": bulk0, "vsb_lo": bulk_lo, "vsb_hi": bulk_hi,
        "rms_v": float(np.sqrt(np.mean(residual ** 2))), "max_v": float(np.abs(residual).max()),
        "points": len(rows),
    }


def shift_of(fit, offset, vgs, vsb):
    """Evaluate a fitted shift, with the same clamping as benches/lib/transducer_dt.spice."""
    x = np.clip(vgs, fit["vgs_lo"], fit["vgs_hi"]) - fit["vgs0"]
    y = np.clip(vsb, fit["vsb_lo"], fit["vsb_hi"]) - fit["vsb0"]
    return sum(c * offset ** i * x ** j * y ** k for (i, j, k), c in fit["terms"].items())


def fit_params(fit):
    lines = ["* transducer_dt fit, written by benches/lib/orthem.py at run time"]
    for key in ("vgs0", "vgs_lo", "vgs_hi", "vsb0", "vsb_lo", "vsb_hi"):
        lines.append(f".param dt_{key}={fit[key]:.9e}")
    for (i, j, k), value in fit["terms"].items():
        lines.append(f".param dt_c{i}{j}{k}={value:.9e}")
    return "\n".join(lines) + "\n"


def report(**figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# runs outside signoff (tests and make targets)

def corners():
    """The corners of the locked limits file, by name."""
    import tomllib
    table = tomllib.loads((ROOT / "signoff" / "orthem.limits.toml").read_text())
    return {corner["name"]: corner for corner in table["corner"]}


def kit_header(corner):
    """The kit's model files for one corner, as .include lines."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    if not kit.is_dir():
        raise BenchError(f"no kit models under {kit}")
    process = corner["process"]
    res = {"high": "high", "low": "low"}.get(corner.get("res", ""), "nom")
    cap = {"high": "high", "low": "low"}.get(corner.get("cap", ""), "nom")
    rescap = f"res_{'typical' if res == 'nom' else res}__cap_{'typical' if cap == 'nom' else cap}"
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice"]
    files += [f"continuous/models_{part}.spice" for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in files:
        if not (kit / name).is_file():
            raise BenchError(f"kit model file {kit / name} is missing")
        lines.append(f".include {kit / name}")
    lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def cell_netlist(names, path):
    """The xschem netlists of the named cells as plain .subckt text, written to `path`."""
    parts = []
    for name in names:
        source = ROOT / "build" / "cells" / f"{name}.spice"
        if not source.is_file():
            raise BenchError(f"{source} is missing: run make netlists")
        text = source.read_text()
        text = re.sub(r"(?m)^\*\*\.subckt", ".subckt", text)
        text = re.sub(r"(?m)^\*\*\.ends", ".ends", text)
        parts.append(re.sub(r"(?m)^\.end\s*$", "", text))
    Path(path).write_text("\n".join(parts))
    return Path(path)


def local_run(corner_name, folder, cells):
    """A Run outside signoff: kit header and cell netlists written into `folder`."""
    corner = corners()[corner_name]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(kit_header(corner))
    netlist = cell_netlist(cells, folder / "cells.spice")
    return Run(folder, header, netlist, corner["vdd"], corner["temp"], corner_name)


def load_devices(netlist):
    """One diode finger and one output finger of ot_load in a netlist, schematic or extracted,
    found by their nets, each as (instance name, model name without the kit prefix)."""
    text = Path(netlist).read_text()
    body = re.search(r"(?ims)^\.subckt\s+ot_load\s+(\S+)\s+(\S+)\s+(\S+)\s*$(.*?)^\.ends", text)
    if not body:
        raise BenchError(f"no ot_load subcircuit in {netlist}")
    supply, diode, output = (name.upper() for name in body.groups()[:3])
    found = {}
    for line in re.sub(r"\n\+", " ", body.group(4)).splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X") or "pfet" not in words[5]:
            continue
        drain, gate, source = (word.upper() for word in words[1:4])
        if gate != diode:
            continue
        ends = {drain, source}
        if ends == {diode, supply}:
            found.setdefault("diode", (words[0].lower(), words[5].replace("sky130_fd_pr__", "")))
        elif ends == {output, supply}:
            found.setdefault("output", (words[0].lower(), words[5].replace("sky130_fd_pr__", "")))
    if sorted(found) != ["diode", "output"]:
        raise BenchError(f"ot_load in {netlist} shows {sorted(found)} of its diode and output fingers")
    return found


def subcircuit_devices(netlist, cell):
    """The kit transistors of one subcircuit as name: (drain, gate, source, model), names and
    nets upper case, the model without the kit prefix."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s[^\n]*$(.*?)^\.ends", text)
    if not body:
        raise BenchError(f"no {cell} subcircuit in {netlist}")
    devices = {}
    for line in body.group(1).splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X") or "fet" not in words[5]:
            continue
        drain, gate, source = (word.upper() for word in words[1:4])
        devices[words[0].upper()] = (drain, gate, source, words[5].replace("sky130_fd_pr__", ""))
    return devices


def device_like(netlist, cell, name, schematic):
    """The instance in `netlist`'s cell that stands for the schematic's device `name`: itself
    where the cell is a schematic, else a finger of the same model on the same gate and the
    same pair of drain and source nets, which an extraction keeps from the schematic. Returns
    (instance name, model without the kit prefix)."""
    devices = subcircuit_devices(netlist, cell)
    if name.upper() in devices:
        return name.lower(), devices[name.upper()][3]
    wanted = subcircuit_devices(schematic, cell).get(name.upper())
    if wanted is None:
        raise BenchError(f"no device {name} in the schematic of {cell}")
    drain, gate, source, model = wanted
    for found, (d, g, s, m) in devices.items():
        if m == model and g == gate and {d, s} == {drain, source}:
            return found.lower(), m
    raise BenchError(f"no finger of {cell}'s {name} ({model}, gate {gate}, {drain} to {source}) in {netlist}")


# the sensor as every command bench sees it

IREF = 5e-6
VOUT_LOAD = "10p"
VREF_LOAD = ("10meg", "10p")
CODE_BITS = 6


def code_levels(code, vdd):
    """EN_N and EN_R levels (bit 5 first) of a signed trim code: c > 0 trims side R."""
    if not -63 <= code <= 63:
        raise BenchError(f"trim code {code} is outside -63..63")
    magnitude = abs(code)
    bits = [(magnitude >> k) & 1 for k in reversed(range(CODE_BITS))]
    side_n = bits if code < 0 else [0] * CODE_BITS
    side_r = bits if code > 0 else [0] * CODE_BITS
    return [vdd * b for b in side_n], [vdd * b for b in side_r]


def sensor(run, fit_file, static_code=None, supply="dc", reference=IREF):
    """The core, both transducers behind their temperature wrappers, and the bench around them.

    With static_code the trim pins are held by bench sources; otherwise the caller drives
    the nets en_n5..en_n0 and en_r5..en_r0 itself."""
    vdd = run.vdd
    enables_n = " ".join(f"en_n{k}" for k in reversed(range(CODE_BITS)))
    enables_r = " ".join(f"en_r{k}" for k in reversed(range(CODE_BITS)))
    lines = [
        f".include \"{fit_file}\"",
        f".include \"{LIB / 'transducer_dt.spice'}\"",
        f".include \"{ROOT / 'spice' / 'orthem_core.spice'}\"",
        "",
        "* supply and reference current, each through a source impedance",
        f"vsupply vdd_source 0 {'pwl(0 0 1u 0 11u ' + format(vdd, '.4f') + ')' if supply == 'ramp' else format(vdd, '.4f')}",
        "rsupply vdd_source vdd 0.5",
        f"iref vdd iref_pin {'pwl(0 0 1u 0 11u ' + format(reference, 'g') + ')' if supply == 'ramp' else reference}",
        "riref vdd iref_pin 100meg",
        "ciref iref_pin 0 2p",
        "",
        "xcore vdd 0 iref_pin vout vref above below dn dn",
        f"+ {enables_n} {enables_r}",
        "+ tdn tgn tsn tdr tgr tsr bias_ok orthem_core",
        "xtransducer_n tdn tgn tsn 0 temp_n transducer_dt",
        "xtransducer_r tdr tgr tsr 0 temp_r transducer_dt",
        "",
        "* loads: output, reference pin at its stated maximum, comparator outputs",
        f"cvout vout 0 {VOUT_LOAD}",
        f"rvref vref 0 {VREF_LOAD[0]}",
        f"cvref vref 0 {VREF_LOAD[1]}",
        "cabove above 0 5f",
        "cbelow below 0 5f",
    ]
    if static_code is not None:
        levels_n, levels_r = code_levels(static_code, vdd)
        lines.append("* trim pins held at one code")
        for k, level in zip(reversed(range(CODE_BITS)), levels_n):
            lines.append(f"ven_n{k} en_n{k} 0 {level:.4f}")
        for k, level in zip(reversed(range(CODE_BITS)), levels_r):
            lines.append(f"ven_r{k} en_r{k} 0 {level:.4f}")
    return "\n".join(lines)


# The kit's models must be read with ngspice's HSPICE compatibility (ngbehavior=hsa), and in that
# mode every point of a dc sweep is solved cold. A cold direct Newton never converges on this
# sensor, so each cold point skips it and goes straight to gmin stepping (about 600 iterations).
# Cleared once the netlist is read, a sweep starts each point from the one before. A warm start
# meets the default reltol a few microvolts short, hence the tighter one.
DC_OPTIONS = ".option reltol=1e-5 noopiter"


def continuation_commands(run):
    """Control lines that let a dc sweep start each point from the last; they write an empty
    control script into the run's folder, since ngspice reads ngbehavior again only when it
    sources one."""
    (run.folder / "compat_reset.sp").write_text("*ng_script\n.control\n.endc\n")
    return ["set ngbehavior=a", "source compat_reset.sp"]


def set_code_commands(code, vdd):
    """Control-section lines that move the static trim pins to another code."""
    levels_n, levels_r = code_levels(code, vdd)
    lines = [f"alter ven_n{k} dc = {level:.4f}" for k, level in zip(reversed(range(CODE_BITS)), levels_n)]
    lines += [f"alter ven_r{k} dc = {level:.4f}" for k, level in zip(reversed(range(CODE_BITS)), levels_r)]
    return lines


# ngspice in pipe mode

class Session:
    """One deck in ngspice's pipe mode, for benches that choose each operating point from the
    one before. Every answer is checked for ngspice errors; a silent ngspice is a time-out."""

    def __init__(self, run, name, body, seconds=120):
        self.name, self.seconds, self.count = name, seconds, 0
        deck = run.folder / f"{name}.sp"
        deck.write_text(f"* {name} at {run.corner}\n.include \"{run.header}\"\n.include \"{run.netlist}\"\n"
                        + body.strip() + "\n.end\n")
        self.log = open(run.folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=run.folder, text=True, bufsize=1,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        env=dict(os.environ, SPICE_USERINIT_DIR=str(run.folder)))
        self.lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def ask(self, commands, values):
        """Run control commands, then return the named values (for example v(vout)) as floats."""
        self.count += 1
        mark = f"answer {self.count}:"
        self.process.stdin.write("\n".join([*commands, f"echo {mark} " + " ".join(f"$&{v}" for v in values)]) + "\n")
        self.process.stdin.flush()
        text = []
        while True:
            try:
                line = self.lines.get(timeout=self.seconds)
            except queue.Empty:
                raise BenchError(f"ngspice {self.name} gave no answer {self.count} within {self.seconds} s") from None
            if line is None:
                raise BenchError(f"ngspice {self.name} ended before answer {self.count}; see {self.log.name}")
            self.log.write(line)
            text.append(line)
            if line.startswith(mark):
                break
        found = ERROR_LINE.search("".join(text))
        if found:
            raise BenchError(f"ngspice {self.name} failed at answer {self.count}: {found.group(0).strip()}")
        words = line.split(mark, 1)[1].split()
        if len(words) != len(values):
            raise BenchError(f"ngspice {self.name} printed {len(words)} values for {len(values)} at answer {self.count}")
        try:
            return [float(word) for word in words]
        except ValueError:
            raise BenchError(f"ngspice {self.name} printed '{' '.join(words)}' at answer {self.count}") from None

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
                self.process.wait(timeout=self.seconds)
            except (OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        while (line := self.lines.get()) is not None:
            self.log.write(line)
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


# the trim search at DC

def logic_level(level, vdd):
    """0 or 1 from a logic output's level; a level between 30 % and 70 % of the supply is neither."""
    try:
        level = float(level)
    except (TypeError, ValueError):
        raise BenchError(f"'{level}' is no level") from None
    if not math.isfinite(level) or 0.3 * vdd < level < 0.7 * vdd:
        raise BenchError(f"a comparator output at {level:.4g} V is no logic level")
    return int(level >= 0.5 * vdd)


def walk_code(read, vdd, limit=2 ** CODE_BITS - 1, start=0):
    """The code where ot_search stops, and the codes it passed: from 0, one up on ABOVE and one
    down on BELOW (sign-magnitude, through 0), until both are low. read(code) returns the
    ABOVE and BELOW levels at a code.

    A walk may start at a code other than 0 when every code between 0 and it is known to read
    away from 0 at this offset, for example the code reached for a smaller offset of the same
    sign: the output only rises with the offset. From such a start a step back toward 0 would
    leave the search's own path, so it fails."""
    code, visited = start, []
    while True:
        if code in visited:
            raise BenchError(f"the search comes back to code {code} after {visited}")
        visited.append(code)
        levels = read(code)
        if levels is None or len(levels) != 2:
            raise BenchError(f"code {code}: wanted the ABOVE and BELOW levels, got {levels}")
        above, below = (logic_level(level, vdd) for level in levels)
        if above and below:
            raise BenchError(f"code {code}: ABOVE and BELOW are both high")
        if not above and not below:
            return code, visited
        if start and (1 if above else -1) != (1 if start > 0 else -1):
            raise BenchError(f"the walk from code {start} turns back toward 0 at code {code}")
        code += 1 if above else -1
        if abs(code) > limit:
            raise BenchError(f"the search walks past code {code - (1 if above else -1)} with the window still outside")


TIE_K = 0.02


def tie_break(read_at, offset, vdd):
    """The ABOVE and BELOW levels at `offset`, or, where one lies between logic levels, at
    `offset` + TIE_K. A DC point can land inside a comparator's own gain band (a full swing of
    its output takes about 0.7 mV of VOUT, 15 mK at ff_85C_1v89), where noise decides on the
    chip; the search then reads the point 20 mK higher. read_at(offset) returns the two levels."""
    levels = read_at(offset)
    if levels is None or len(levels) != 2:
        raise BenchError(f"wanted the ABOVE and BELOW levels, got {levels}")
    if any(0.3 * vdd < float(level) < 0.7 * vdd for level in levels):
        return read_at(offset + TIE_K)
    return levels


def search_code(run, fit_file, offset, name=None, start=0):
    """The code that ot_search reaches for an offset temperature on the near transducer, from
    DC operating points of the whole sensor (one a step), and the codes passed on the way
    (from `start`, as walk_code allows)."""
    body = "\n".join([sensor(run, fit_file, static_code=0), f"vtemp_n temp_n 0 {offset:.6g}", "vtemp_r temp_r 0 0",
                      DC_OPTIONS])
    tag = f"{'m' if offset < 0 else 'p'}{abs(offset):g}".replace(".", "p")
    with Session(run, name or f"search_{tag}", body) as session:
        def read(code):
            commands = set_code_commands(code, run.vdd)

            def read_at(at):
                return session.ask([*commands, f"alter vtemp_n dc = {at:.6g}", "op"], ["v(above)", "v(below)"])

            return tie_break(read_at, offset, run.vdd)

        return walk_code(read, run.vdd, start=start)


# measurements

def line_fit(x, y):
    """Least-squares slope and the worst deviation from the best-fit line, as a share of the
    fitted span over x."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.size < 3 or x.size != y.size or not np.all(np.isfinite(y)):
        raise BenchError("a line fit needs at least three finite points of equal count")
    slope, intercept = np.polyfit(x, y, 1)
    span = abs(slope) * (x.max() - x.min())
    if span <= 1e-9 * max(1.0, float(np.abs(y).max())):
        raise BenchError("the curve is flat, so it has no span")
    return slope, float(np.abs(y - (slope * x + intercept)).max() / span)


def crossings(x, y, level):
    """Every x at which y crosses level, by linear interpolation, with the sign of the crossing."""
    x, y = np.asarray(x, float), np.asarray(y, float) - level
    # a sample exactly on the level counts as above it, so the crossing is found once
    y = np.where(y == 0, np.finfo(float).tiny, y)
    found = []
    for k in np.flatnonzero(np.sign(y[:-1]) * np.sign(y[1:]) < 0):
        where = x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k])
        found.append((float(where), 1 if y[k + 1] > y[k] else -1))
    return found


def window_interval(offsets, output, reference, high, low, trips):
    """One code's interval of offsets in the window, its null and its slope, from VOUT, VREF,
    VH and VL at a few offsets where VOUT is linear. trips are the comparators' switching
    points as VOUT less VH and VOUT less VL."""
    offsets, output = np.asarray(offsets, float), np.asarray(output, float)
    if offsets.size < 3 or offsets.size != output.size or not np.all(np.isfinite(output)):
        raise BenchError("an interval needs at least three finite points of equal count")
    slope, intercept = np.polyfit(offsets, output, 1)
    if slope <= 0:
        raise BenchError(f"VOUT falls with the offset ({1e3 * slope:.2f} mV/K)")
    low_edge = (float(np.mean(low)) + trips[1] - intercept) / slope
    high_edge = (float(np.mean(high)) + trips[0] - intercept) / slope
    if high_edge <= low_edge:
        raise BenchError(f"the window's high edge {high_edge:.3f} K lies below its low edge {low_edge:.3f} K")
    return (low_edge, high_edge), (float(np.mean(reference)) - intercept) / slope, slope


def null_range(intervals):
    """The largest R such that every offset in [-R, R] lies in some code's interval, walking
    out through adjacent codes from the code whose interval holds zero. intervals maps code
    to (low, high)."""
    if not intervals:
        raise BenchError("no code has an interval")
    holding = [c for c in sorted(intervals, key=abs) if intervals[c][0] <= 0 <= intervals[c][1]]
    if not holding:
        return 0.0
    low, high = intervals[holding[0]]
    code = holding[0]
    while code + 1 in intervals and intervals[code + 1][0] <= high:
        code += 1
        high = max(high, intervals[code][1])
    code = holding[0]
    while code - 1 in intervals and intervals[code - 1][1] >= low:
        code -= 1
        low = min(low, intervals[code][0])
    return min(high, -low)


def least_overlap(intervals):
    """The smallest overlap (high of code c less low of code c+1) of adjacent intervals, and c."""
    pairs = [(intervals[c][1] - intervals[c + 1][0], c) for c in sorted(intervals) if c + 1 in intervals]
    if not pairs:
        raise BenchError("no two adjacent codes have intervals")
    return min(pairs)


def first_rise(time, value, level, after=0.0):
    """The first time after `after` at which value rises through level, or None."""
    for where, sign in crossings(time, value, level):
        if sign > 0 and where >= after:
            return where
    return None


def mean_between(time, value, start, stop):
    """Time average of a piecewise-linear waveform over [start, stop]."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if not time[0] <= start < stop <= time[-1]:
        raise BenchError(f"the window {start:g}..{stop:g} s lies outside the run {time[0]:g}..{time[-1]:g} s")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def longest_between(time, value, low, high, after=0.0):
    """The longest stretch after `after` during which value stays strictly between low and
    high, from its first sample inside to the first sample outside."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.size < 2 or time.size != value.size or not np.all(np.isfinite(value)):
        raise BenchError("a waveform needs at least two finite samples of equal count")
    keep = time >= after
    time, value = time[keep], value[keep]
    inside = (value > low) & (value < high)
    longest, start = 0.0, None
    for k, flag in enumerate(inside):
        if flag and start is None:
            start = k
        elif not flag and start is not None:
            longest, start = max(longest, time[k] - time[start]), None
    if start is not None:
        longest = max(longest, time[-1] - time[start])
    return float(longest)


def signed_code(levels, vdd):
    """A sign-magnitude code read from its pin levels, sign first. A level between 30 % and
    70 % of the supply is no logic level."""
    bits = []
    for level in levels:
        if 0.3 * vdd < level < 0.7 * vdd:
            raise BenchError(f"a code pin sits at {level:.3f} V, between logic levels")
        bits.append(int(level >= 0.5 * vdd))
    magnitude = int("".join(map(str, bits[1:])), 2)
    return -magnitude if bits[0] else magnitude


def code_trace(time, pins, vdd, start, stop, step):
    """The signed code sampled every `step` from start to stop; pins lists each bit's waveform, sign first."""
    samples = np.arange(start, stop, step)
    return [signed_code([np.interp(t, time, pin) for pin in pins], vdd) for t in samples]


def changes(codes):
    return sum(1 for before, after in zip(codes, codes[1:]) if before != after)


def at_null(offset, error, *nodes):
    """Each node's value where the output error crosses zero, rising with the offset."""
    found = [x for x, sign in crossings(offset, error, 0.0) if sign > 0]
    if len(found) != 1:
        raise BenchError(f"the output crosses its reference {len(found)} times, not once")
    return [float(np.interp(found[0], offset, node)) for node in nodes]


def supply_shift(offset, error, sensitivity, moved):
    """How far the reading moves, in kelvin, when the supply moves with the offset held where
    `error` (VOUT - VREF at the corner's supply) crosses zero. moved maps "low" and "high" to the
    (offset, error) sweeps at either end of the supply range. Returns the null, the signed shifts
    (low, high, and across = high - low) and the largest magnitude of the three."""
    if not sensitivity > 0:
        raise BenchError(f"a sensitivity of {sensitivity} V/K gives no reading")
    if sorted(moved) != ["high", "low"]:
        raise BenchError(f"the supply shift needs sweeps at the low and high ends, got {sorted(moved)}")
    null = at_null(offset, error, offset)[0]
    shifts = {}
    for name in ("low", "high"):
        moved_offset, moved_error = (np.asarray(values, float) for values in moved[name])
        if moved_offset.size < 2 or moved_offset.size != moved_error.size or not np.all(np.isfinite(moved_error)):
            raise BenchError(f"the sweep at supply {name} needs at least two finite points of equal count")
        if not moved_offset.min() <= null <= moved_offset.max():
            raise BenchError(f"the null at {null:.3f} K lies outside the sweep at supply {name}")
        order = np.argsort(moved_offset)
        shifts[name] = float(np.interp(null, moved_offset[order], moved_error[order])) / sensitivity

    # the two ends can each stay small while the reading moves by their sum across the range
    shifts["across"] = shifts["high"] - shifts["low"]
    return null, shifts, max(abs(value) for value in shifts.values())


def run_bench(main, name):
    """Run a bench's main(); a bench error is printed and gives a non-zero exit."""
    try:
        main()
    except BenchError as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
