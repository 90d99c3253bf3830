"""Input-referred noise of the sensor, 10 Hz to 10 kHz, estimated from .noise."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import orthem  # noqa: E402


def main():
    run = orthem.Run()
    fit_file, _ = run.fit_transducer()
    lines = [orthem.sensor(run, fit_file, static_code=0),
             "vtemp_n temp_n 0 dc 0 ac 1", "vtemp_r temp_r 0 0", ".control",
             "noise v(vout,vref) vtemp_n dec 20 10 10k",
             "setplot noise2",
             "let input_mk = 1000 * inoise_total",
             "let output_uv = 1e6 * onoise_total",
             "echo \"noise totals: $&input_mk $&output_uv\"",
             ".endc"]
    log = run.ngspice("noise", "\n".join(lines))
    totals = [line.split()[2:] for line in log.splitlines() if line.startswith("noise totals:")]
    if len(totals) != 1 or len(totals[0]) != 2:
        raise orthem.BenchError("the noise totals were not printed once")
    input_mk, output_uv = (float(word) for word in totals[0])
    orthem.report(noise_mk=input_mk, output_noise_uv=output_uv)


if __name__ == "__main__":
    orthem.run_bench(main, "noise")
