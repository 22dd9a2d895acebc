#!/usr/bin/env python3
import importlib.util
import json
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from kauri import fit_dco, fit_path, model  # noqa: E402
from kauri.measure import MeasureError  # noqa: E402
from kauri.runs import BenchError, run_minutes, setting  # noqa: E402

bench_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(bench_spec)
bench_spec.loader.exec_module(model_bench)

STEPS = (fit_dco.STEPS_PER_CYCLE, 2 * fit_dco.STEPS_PER_CYCLE)
PROCESSES = 2
NEEDED = ("l_1mhz_dbc", "l_white_1mhz_dbc", "flicker_corner_hz", "walk_rms_s", "isf_rms", "isf_ct_dc", "q_max_c",
          "recovery_cycles")


def noise_pair(folder, steps=STEPS):
    """The noise fit at each number of steps a cycle, every one from the same settled start, and the
    frequency pushing at the centre tap from that start."""
    start = fit_dco.noise_start(folder / "settle")
    jobs = fit_dco.Jobs()
    for count in steps:
        jobs.add(count, lambda _, count=count: fit_dco.dco_noise(folder / f"steps{count}", count, start))
    jobs.add("pushing", lambda _: fit_dco.dco_pushing(folder / "pushing", start))
    return jobs.run()


def study_figures(plant, fits):
    """L(1 MHz), flicker corner, walk and the DCO's share of rj_ps at each step count, and their differences."""
    figures = {}
    pushing = fits.pop("pushing", None)
    if pushing is None or len(fits) != 2:
        raise BenchError("the study needs the pushing run and the noise fits at two step counts")
    for count, noise in fits.items():
        missing = [name for name in NEEDED if name not in noise]
        if missing:
            raise BenchError(f"the noise fit at {count} steps a cycle lacks {', '.join(missing)}")
        linear = model.tracking_figures({**plant, "dco": {**plant["dco"], **noise}}, model_bench.KP, model_bench.KI_SHIFT)
        figures.update({
            f"l_1mhz_dbc_{count}": noise["l_1mhz_dbc"],
            f"l_white_1mhz_dbc_{count}": noise["l_white_1mhz_dbc"],
            f"flicker_corner_khz_{count}": noise["flicker_corner_hz"] / 1e3,
            f"walk_fs_{count}": noise["walk_rms_s"] * 1e15,
            f"isf_rms_{count}": noise["isf_rms"],
            f"isf_ct_dc_{count}": noise["isf_ct_dc"],
            f"ct_dc_mhz_per_ma_{count}": noise["isf_ct_dc"] / noise["q_max_c"] / (2 * np.pi) * 1e-9,
            f"recovery_cycles_{count}": noise["recovery_cycles"],
            f"rj_dco_ps_{count}": linear["shares"]["dco"] * 1e12,
            f"rj_ps_{count}": linear["rj_s"] * 1e12,
        })
    figures["push_mhz_per_ma"] = pushing["push_sensitivity_rad_per_c"] / (2 * np.pi) * 1e-9
    low, high = fits
    for name in ("l_1mhz_dbc", "flicker_corner_khz", "rj_dco_ps"):
        figures[f"{name}_difference"] = figures[f"{name}_{high}"] - figures[f"{name}_{low}"]
    return figures


def main():
    began = time.time()
    folder = Path(setting("DIR"))
    fits = {}

    def noise(path):
        fits.update(noise_pair(Path(path)))
        return fits[STEPS[0]]

    plant = model_bench.fitted_plant(folder / "blocks", PROCESSES, noise)
    (folder / "plant.json").write_text(json.dumps(plant, indent=1, default=float))
    (folder / "noise.json").write_text(json.dumps({str(count): fit for count, fit in fits.items()}, indent=1, default=float))
    figures = {**study_figures(plant, dict(fits)), **run_minutes("dco_noise", began)}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model_bench.BenchError, model.ModelError, fit_dco.FitError, fit_path.FitError,
            MeasureError) as error:
        print(f"dco_noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
