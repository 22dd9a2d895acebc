#!/usr/bin/env python3
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
from kauri import measure  # noqa: E402

STEPS = (1.3e-12, 2.6e-12, 5e-12)
FINE_WALK = 0.25e-12
FINE_FROM = 2.5e-12
FINE_CYCLES = 21


def divider_delay(wave, start):
    """Mean time from the last DCO rising crossing before each divider edge to that edge, after start."""
    import loop
    fast = loop.dco_edges(wave)
    divided = loop.edges(wave, "v(xkauri.div)")
    divided = divided[divided > start]
    before = fast[np.searchsorted(fast, divided) - 1]
    return float(np.mean(divided - before))


def one_step(step, centre):
    """The loop bench's preset runs at one maximum step, with a fine walk about centre."""
    import loop
    loop.WALK, loop.WALK_FROM, loop.WALK_CYCLES = FINE_WALK, FINE_FROM, FINE_CYCLES
    folder = Path(os.environ["SIGNOFF_DIR"])
    found = loop.presets(folder, centre)
    return {"step_ps": step * 1e12, "lsb_ppm": found["lsb"] * 1e6, "preset_trk": found["preset"],
            "thresholds_ps": [value * 1e12 for value in found["thresholds"]],
            "divider_delay_ps": divider_delay(found["wave"], loop.SETTLE) * 1e12}


def main():
    if os.environ.get("KAURI_LOOP_STEP"):
        print(json.dumps(one_step(float(os.environ["KAURI_LOOP_STEP"]), float(os.environ["KAURI_WALK_CENTRE"]))))
        return
    top = Path(os.environ["SIGNOFF_DIR"])
    centre = float(os.environ.get("KAURI_WALK_CENTRE", "0"))
    children = []
    for step in STEPS:
        folder = top / f"step_{step * 1e12:.1f}ps"
        folder.mkdir(parents=True, exist_ok=True)
        environment = os.environ | {"KAURI_LOOP_STEP": f"{step:.3e}", "KAURI_WALK_CENTRE": f"{centre:.4e}",
                                    "SIGNOFF_DIR": str(folder)}
        log = open(folder / "step.log", "w")
        children.append((step, log, subprocess.Popen([sys.executable, __file__], env=environment, stdout=subprocess.PIPE,
                                                      stderr=log, text=True)))
    results = {}
    for step, log, child in children:
        output, _ = child.communicate()
        log.close()
        if child.returncode:
            raise RuntimeError(f"the preset runs at {step * 1e12:.1f} ps failed; see {log.name}")
        results[step] = json.loads(output.strip().split("\n")[-1])
    finest = results[STEPS[0]]
    for step in STEPS:
        row = results[step]
        name = f"{step * 1e12:.1f}".replace(".", "p")
        print(f"lsb_ppm_{name} = {row['lsb_ppm']:.4f}")
        print(f"lsb_diff_pct_{name} = {(row['lsb_ppm'] / finest['lsb_ppm'] - 1) * 100:.3f}")
        print(f"divider_delay_ps_{name} = {row['divider_delay_ps']:.3f}")
        print(f"divider_diff_ps_{name} = {row['divider_delay_ps'] - finest['divider_delay_ps']:.3f}")
        threshold = float(np.mean(row["thresholds_ps"]))
        print(f"threshold_ps_{name} = {threshold:.3f}")
        print(f"threshold_diff_ps_{name} = {threshold - float(np.mean(finest['thresholds_ps'])):.3f}")
        print(f"preset_trk_{name} = {row['preset_trk']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, measure.MeasureError) as error:
        print(f"loop step study failed: {error}", file=sys.stderr)
        sys.exit(1)
