"""The temperature wrapper against the kit device under a real global temperature change."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "lib"))
import orthem  # noqa: E402

OFFSETS = np.arange(-40.0, 40.1, 5.0)
FRACTIONS = (0.3, 0.5, 0.7)
SOURCE_BULK = (0.35, 0.45, 0.55)
STEP_K = 5.0


def sweep(run, name, device, temperature_sweep):
    """Id(VGS) curves of one device for each offset, at three source-bulk voltages."""
    lines = [device, f"vd d 0 {run.drain_level():.4f}", "vs s 0 0.45", "vg g 0 1", ".control"]
    for index, vsb in enumerate(SOURCE_BULK):
        lines += [f"alter vs dc = {vsb}", f"dc vg {vsb + 0.2:.3f} {vsb + 1.0:.3f} 0.001 {temperature_sweep}",
                  f"wrdata {name}{index}.txt i(vd)"]
    lines.append(".endc")
    run.ngspice(name, "\n".join(lines))
    curves = {}
    for index, vsb in enumerate(SOURCE_BULK):
        data = np.loadtxt(run.folder / f"{name}{index}.txt")
        curves[vsb] = orthem.split_sweeps(data[:, 0] - vsb, -data[:, 1], len(OFFSETS))
    return curves


@pytest.mark.parametrize("corner", ["tt_27C_1v80", "ss_0C_1v71", "ff_85C_1v89"])
def test_wrapper_tracks_kit_device(corner, tmp_path):
    run = orthem.local_run(corner, tmp_path, ["ot_transducer", "ot_load"])
    fit_file, fit = run.fit_transducer()
    kit = sweep(run, "kit", "x1 d g s 0 ot_transducer",
                f"temp {run.temp - 40:g} {run.temp + 40:g} {STEP_K:g}")
    wrapped = sweep(run, "wrapped", f".include {fit_file}\n.include {orthem.LIB / 'transducer_dt.spice'}\n"
                    "x1 d g s 0 t transducer_dt\nvt t 0 0", f"vt -40 40 {STEP_K:g}")

    worst_current, worst_slope, alphas = 0.0, 0.0, []
    middle = len(OFFSETS) // 2
    for vsb in SOURCE_BULK:
        for fraction in FRACTIONS:
            current = fraction * orthem.TAIL_CURRENT
            for k, offset in enumerate(OFFSETS):
                vgs = orthem.gate_at_current(*kit[vsb][k], current)[0]
                wrapped_id = np.interp(vgs, *wrapped[vsb][k])
                worst_current = max(worst_current, abs(wrapped_id / current - 1))
                if 0 < k < len(OFFSETS) - 1:
                    def slope(curves):
                        up = np.interp(vgs, *curves[vsb][k + 1])
                        down = np.interp(vgs, *curves[vsb][k - 1])
                        return (up - down) / (2 * STEP_K)
                    worst_slope = max(worst_slope, abs(slope(wrapped) / slope(kit) - 1))
            if fraction == 0.5:
                vgs = orthem.gate_at_current(*kit[vsb][middle], current)[0]
                up = np.interp(vgs, *kit[vsb][middle + 1])
                down = np.interp(vgs, *kit[vsb][middle - 1])
                alphas.append((vsb, np.log(up / down) / (2 * STEP_K)))

    print(f"\n{corner}: fit rms {fit['rms_v'] * 1e6:.1f} uV, worst Id error {100 * worst_current:.3f} %, "
          f"worst dId/dT error {100 * worst_slope:.2f} %")
    for vsb, alpha in alphas:
        print(f"{corner}: alpha at 0.5*I_T, VSB {vsb:.2f} V = {100 * alpha:.3f} %/K")
    assert worst_current <= 0.005
    assert worst_slope <= 0.02
