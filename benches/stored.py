"""A code found at 27 C, held at 0 and 85 C and with IREF 10 % off: how far its reading moves,
and the trim step at each die temperature. DC points only."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import orthem  # noqa: E402

SEARCH_TEMP = 27.0
LOAD_TEMPS = (0.0, 85.0)
REFERENCES = (4.5e-6, 5.5e-6)
OFFSETS_K = (-15.0, -8.0, 8.0, 15.0)
WIDE_OFFSETS_K = (-20.0, 20.0)
SLOPE_STEP_K = 0.25
LSB_CODES = (8, 24)
LSB_GUESS_K = 0.45
NULL_TOLERANCE_K = 0.02
NULL_TRIES = 5


def reading_error(offsets, errors):
    """The reading error in kelvin at the middle of three offsets: VOUT - VREF there over the
    slope between the outer two."""
    offsets, errors = np.asarray(offsets, float), np.asarray(errors, float)
    if offsets.shape != (3,) or errors.shape != (3,) or not np.all(np.isfinite(errors)):
        raise orthem.BenchError("a reading error needs three finite points")
    if not offsets[0] < offsets[1] < offsets[2]:
        raise orthem.BenchError(f"the offsets {offsets.tolist()} do not rise")
    slope = (errors[2] - errors[0]) / (offsets[2] - offsets[0])
    if not slope > 0:
        raise orthem.BenchError(f"VOUT - VREF does not rise with the offset ({1e3 * slope:.3g} mV/K)")
    return float(errors[1] / slope)


def worst_shift(errors, reference):
    """The largest |error - reference error at the same offset|, and its (condition, offset).
    errors maps (condition, offset) to a reading error, reference maps offset to one."""
    if not errors:
        raise orthem.BenchError("no reading at another temperature or reference")
    shifts = {}
    for (condition, offset), error in errors.items():
        if offset not in reference:
            raise orthem.BenchError(f"no reading at 27 C and 5 uA for {offset:g} K")
        if not (np.isfinite(error) and np.isfinite(reference[offset])):
            raise orthem.BenchError(f"the reading at {condition}, {offset:g} K is not finite")
        shifts[(condition, offset)] = abs(error - reference[offset])
    where = max(shifts, key=shifts.get)
    return shifts[where], where


def lsb_from_nulls(nulls, codes=LSB_CODES):
    """The trim step on each side, in kelvin a code: the null shift from code near to code far
    over their distance. nulls maps a signed code to the offset that it nulls."""
    near, far = codes
    missing = [c for c in (near, far, -near, -far) if c not in nulls]
    if missing:
        raise orthem.BenchError(f"no null for codes {missing}")
    positive = (nulls[far] - nulls[near]) / (far - near)
    negative = (nulls[-near] - nulls[-far]) / (far - near)
    if not (positive > 0 and negative > 0):
        raise orthem.BenchError(f"a trim step is not positive ({positive:.4g}, {negative:.4g} K)")
    return float(positive), float(negative)


def die_run(base, temp):
    """A Run in a folder of its own whose decks hold the die at `temp`. The header's copy ends
    with .temp, and ngspice takes the last .temp of a deck."""
    folder = Path(base.folder) / f"die_{temp:g}C"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(Path(base.header).read_text() + f"\n.temp {temp:g}\n")
    return orthem.Run(folder, header, base.netlist, base.vdd, temp, f"{base.corner} die {temp:g} C")


class Point:
    """The sensor at one code, die temperature and reference current, in ngspice's pipe mode."""

    def __init__(self, run, fit_file, reference, name):
        body = "\n".join([orthem.sensor(run, fit_file, static_code=0, reference=reference),
                          "vtemp_n temp_n 0 0", "vtemp_r temp_r 0 0", orthem.DC_OPTIONS])
        self.session = orthem.Session(run, name, body)
        self.session.ask(orthem.continuation_commands(run), [])
        self.vdd = run.vdd
        self.table = run.folder / f"{name}_points.txt"

    def errors(self, code, offsets):
        """VOUT - VREF at evenly spaced offsets, from one sweep."""
        offsets = np.asarray(offsets, float)
        step = offsets[1] - offsets[0] if offsets.size > 1 else 1.0
        if offsets.size < 2 or not step > 0 or np.abs(np.diff(offsets) - step).max() > 1e-9:
            raise orthem.BenchError(f"the offsets {offsets.tolist()} are not evenly spaced and rising")
        self.table.unlink(missing_ok=True)
        # the sweep ends half a step past the last offset, since ngspice drops a last point
        # that lands a rounding error beyond the stop value
        self.session.ask([*orthem.set_code_commands(code, self.vdd),
                          f"dc vtemp_n {offsets[0]:.9g} {offsets[-1] + step / 2:.9g} {step:.9g}",
                          f"wrdata {self.table.name} v(vout)-v(vref)"], [])
        data = np.loadtxt(self.table, ndmin=2)
        if data.shape != (offsets.size, 2) or np.abs(data[:, 0] - offsets).max() > 1e-4:
            raise orthem.BenchError(f"code {code}: the sweep printed {data.shape} values for {offsets.size} offsets")
        return list(data[:, 1])

    def reading(self, code, offset):
        offsets = [offset - SLOPE_STEP_K, offset, offset + SLOPE_STEP_K]
        return reading_error(offsets, self.errors(code, offsets))

    def null(self, code, guess):
        for _ in range(NULL_TRIES):
            found = guess - self.reading(code, guess)
            if abs(found - guess) < NULL_TOLERANCE_K:
                return found
            guess = found
        raise orthem.BenchError(f"code {code}: the null did not settle near {guess:.3f} K")

    def close(self):
        self.session.close()


def main():
    base = orthem.Run()
    runs = {temp: die_run(base, temp) for temp in (SEARCH_TEMP, *LOAD_TEMPS)}
    fits = {temp: run.fit_transducer()[0] for temp, run in runs.items()}
    search = runs[SEARCH_TEMP]

    # the codes that the search reaches at 27 C
    # each walk starts where the smaller offset of its sign stopped, since every code nearer 0
    # reads ABOVE (or BELOW) there as well
    offsets = OFFSETS_K + WIDE_OFFSETS_K
    codes = {}
    for offset in sorted(offsets, key=abs):
        inner = [codes[o] for o in codes if o * offset > 0]
        start = max(inner, key=abs) if inner else 0
        codes[offset] = orthem.search_code(search, fits[SEARCH_TEMP], offset, start=start)[0]

    # every code's reading error at 27 C and 5 uA, at 0 and 85 C, and at 27 C with IREF off
    conditions = {"27C": (SEARCH_TEMP, orthem.IREF)}
    conditions.update({f"{temp:g}C": (temp, orthem.IREF) for temp in LOAD_TEMPS})
    conditions.update({f"iref{1e6 * reference:g}u": (SEARCH_TEMP, reference) for reference in REFERENCES})
    readings, lsbs = {}, {}
    for label, (temp, reference) in conditions.items():
        point = Point(runs[temp], fits[temp], reference, f"stored_{label.replace('.', 'p')}")
        try:
            for offset in offsets:
                readings[(label, offset)] = point.reading(codes[offset], offset)
            if reference == orthem.IREF:
                nulls = {}
                for code in (*LSB_CODES, *(-c for c in LSB_CODES)):
                    nulls[code] = point.null(code, LSB_GUESS_K * code)
                lsbs[label] = lsb_from_nulls(nulls)
        finally:
            point.close()

    reference = {offset: readings[("27C", offset)] for offset in offsets}
    moved = {key: value for key, value in readings.items() if key[0] != "27C"}
    shift, (where, at) = worst_shift({k: v for k, v in moved.items() if k[1] in OFFSETS_K}, reference)
    wide, (wide_where, wide_at) = worst_shift(moved, reference)

    figures = {"stored_code_shift_k": shift, "stored_code_shift_20k_k": wide}
    for label, (positive, negative) in lsbs.items():
        figures[f"lsb_{label.lower()}_pos_k"] = positive
        figures[f"lsb_{label.lower()}_neg_k"] = negative
    for offset in offsets:
        tag = f"{'m' if offset < 0 else 'p'}{abs(offset):g}"
        figures[f"code_{tag}"] = codes[offset]
        for label in conditions:
            figures[f"error_{tag}_{label.lower().replace('.', 'p')}_k"] = readings[(label, offset)]
    orthem.report(**figures)
    print(f"worst shift at {where}, {at:g} K; within +-20 K at {wide_where}, {wide_at:g} K")


if __name__ == "__main__":
    orthem.run_bench(main, "stored")
