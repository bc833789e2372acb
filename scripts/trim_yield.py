#!/usr/bin/env python3
"""Trim yield from the model: parts drawn from the mismatch that block runs measure, each
trimmed by the search and held over temperature, supply and load.

usage: trim_yield.py [RUN]   (a whole sign-off run of signoff/tokar.toml; default build/signoff/tokar)
"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
from drift import corner_header  # noqa: E402
from spice_run import NUMBER, SimulationError, simulate  # noqa: E402

from model import blocks, tokar  # noqa: E402

CORNERS = ("tt", "slow", "fast")
SAMPLES = 40
PARTS = 10000
SEED = 2026
LIMITS_MV = (15.0, 10.0)
MISMATCH = {"mos_tt": "mos_tt_mismatch", "res_typ": "res_typ_mismatch",
            "cap_typ": "cap_typ_mismatch", "hbt_typ": "hbt_typ_mismatch"}


def mismatch_header(header, seed):
    """The run's tt header with the kit's mismatch sections and this seed."""
    for nominal, drawn in MISMATCH.items():
        header, count = re.subn(rf"(?m)(\.lib\s+\S+\s+){nominal}\s*$", rf"\g<1>{drawn}", header)
        if count == 0:
            raise SimulationError(f"the header loads no {nominal} section")
    header, count = re.subn(r"(?im)^(\.option\s.*?)\bseed=\d+", rf"\g<1>seed={seed}", header)
    if count != 1:
        raise SimulationError("the header sets no seed")
    return header


def sample_figures(run, folder):
    """Block-run figures of SAMPLES mismatch draws at 27 C."""
    model = run / "spec" / "model" / "tt"
    header = corner_header((model / "header.spice").read_text(), 27.0, tokar.TRIM_VDD)
    netlist = model / "cells.spice"
    return [blocks.read_figures(simulate(blocks.block_deck(mismatch_header(header, seed), netlist), folder, f"sample{seed}"))
            for seed in range(1, SAMPLES + 1)]


def logged(path, name):
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*({NUMBER})\s*$", path.read_text())
    if len(found) != 1:
        raise SimulationError(f"{path} prints {name} {len(found)} times")
    return float(found[0])


def comparator_offsets(run):
    logs = sorted((run / "spec" / "comparator").glob("tt_sample_*/run.log"))
    if not logs:
        raise SimulationError(f"no comparator samples in {run}")
    return np.array([logged(log, "offset_mv") for log in logs]) * 1e-3


def drift_samples(run, corner):
    logs = sorted((run / "spec" / "drift").glob(f"{corner}_sample_*/command.log"))
    if not logs:
        raise SimulationError(f"no drift samples at {corner} in {run}")
    return {name: np.array([logged(log, name) for log in logs]) for name in ("error_mv", "untrimmed_mv")}


def sigmas(samples):
    """Relative or absolute sigma of each drawn quantity; chains average their units."""
    column = {name: np.array([figures[name] for figures in samples]) for name in samples[0]}

    def relative(name):
        return float(np.std(column[name], ddof=1) / np.mean(column[name]))

    return {
        "vbe2_v": float(np.std(column["vbe2"], ddof=1)),
        "vbec_v": float(np.std(column["vbec"], ddof=1)),
        "ip": relative("ip"),
        "rt": relative("rt") / np.sqrt(blocks.RESISTORS["rt"][3]),
        "rf": relative("rf"),
        "r2": relative("r2") / np.sqrt(blocks.RESISTORS["r2"][3]),
        "ru": relative("ru"),
    }


def draw(nominal, sigma, offsets, rng):
    """Trimmed and untrimmed worst error (mV) and code of PARTS drawn parts."""
    codes, trimmed, untrimmed = [], [], []
    for _ in range(PARTS):
        part = tokar.with_offsets(
            nominal,
            vbe2_shift=rng.normal(0, sigma["vbe2_v"]),
            vbec_shift=rng.normal(0, sigma["vbec_v"]),
            ip_factor=1 + rng.normal(0, sigma["ip"]),
            resistor_factors={name: 1 + rng.normal(0, sigma[name]) for name in ("rt", "rf", "r2")},
            unit_factors=1 + rng.normal(0, sigma["ru"], tokar.CODES - 1),
            comparator_offset=rng.normal(np.mean(offsets), np.std(offsets, ddof=1)))
        code = tokar.trim_code(part)
        codes.append(code)
        trimmed.append(tokar.worst_error_mv(part, code))
        untrimmed.append(tokar.worst_error_mv(part, tokar.MID_CODE))
    return np.array(codes), np.array(trimmed), np.array(untrimmed)


def spread(trimmed, untrimmed, drift):
    """Yield, and mean and sigma of the model's parts beside the drift bench's samples."""
    return {
        "yield_15_pct": 100 * float(np.mean(trimmed <= LIMITS_MV[0])),
        "yield_10_pct": 100 * float(np.mean(trimmed <= LIMITS_MV[1])),
        "model_untrimmed_mean_mv": float(np.mean(untrimmed)), "model_untrimmed_sigma_mv": float(np.std(untrimmed)),
        "model_trimmed_mean_mv": float(np.mean(trimmed)), "model_trimmed_sigma_mv": float(np.std(trimmed)),
        "drift_untrimmed_mean_mv": float(np.mean(drift["untrimmed_mv"])),
        "drift_untrimmed_sigma_mv": float(np.std(drift["untrimmed_mv"], ddof=1)),
        "drift_trimmed_mean_mv": float(np.mean(drift["error_mv"])),
        "drift_trimmed_sigma_mv": float(np.std(drift["error_mv"], ddof=1)),
    }


def commit(run):
    """The commit of the clone that made the run (RUN is build/signoff/tokar in a clone)."""
    clone = run.resolve().parents[2]
    done = subprocess.run(["git", "-C", str(clone), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if done.returncode:
        raise SimulationError(f"no commit to name at {clone}")
    dirty = subprocess.run(["git", "-C", str(clone), "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    return done.stdout.strip() + (" with uncommitted changes" if dirty else "")


def report(result):
    rows = []
    for corner in CORNERS:
        r = result["corners"][corner]
        rows.append(f"   {corner}, {r['yield_15_pct']:.2f}, {r['yield_10_pct']:.2f}, "
                    f"{r['model_untrimmed_mean_mv']:.1f} ± {r['model_untrimmed_sigma_mv']:.1f}, "
                    f"{r['drift_untrimmed_mean_mv']:.1f} ± {r['drift_untrimmed_sigma_mv']:.1f}, "
                    f"{r['model_trimmed_mean_mv']:.2f} ± {r['model_trimmed_sigma_mv']:.2f}, "
                    f"{r['drift_trimmed_mean_mv']:.2f} ± {r['drift_trimmed_sigma_mv']:.2f}, "
                    f"{r['model_trimmed_worst_mv']:.2f}, {r['code_low']} to {r['code_high']}")
    sigma = result["sigmas"]
    return f""".. generated by scripts/trim_yield.py (make yield) from the sign-off run of commit {result['commit']}; do not edit

Trim yield
==========

The model of each corner, fitted by the ``model`` bench of that run, is given mismatch drawn
from block runs of the bias cell, the follower and Vbe/R bipolars and the resistor units
with the kit's mismatch models ({result['samples']} draws at 27 C), and from the comparator's
{result['comparator_samples']} offset samples of the same run. Each of {result['parts']} parts a corner
(seed {result['seed']}) is trimmed by the search at 27 C, 1.3 V and 50 uA and then held at
0, 27 and 70 C, 1.2 and 1.45 V, and 0 and 100 uA. The error is the largest \\|vreg - 0.900 V\\|
of a part over those conditions. The transistor columns are the 10 mismatch samples of the
``drift`` bench at each corner in the same run (extracted core).

.. csv-table:: Yield and error, model against transistors (mean ± sigma, mV)
   :header: corner, within 15 mV (%), within 10 mV (%), untrimmed model, untrimmed transistors, trimmed model, trimmed transistors, worst part, codes

{chr(10).join(rows)}

Mismatch drawn, one sigma: Vbe of q2 {1e3 * sigma['vbe2_v']:.2f} mV, Vbe of qc {1e3 * sigma['vbec_v']:.2f} mV,
ip {100 * sigma['ip']:.2f} %, rtop {100 * sigma['rt']:.3f} %, the fixed part {100 * sigma['rf']:.2f} %,
r2 {100 * sigma['r2']:.3f} %, a trim unit {100 * sigma['ru']:.2f} %, comparator offset
{1e3 * sigma['comparator_v']:.2f} mV. The draws are independent, so the correlation of ip and
q2's bias, which come from one cell, is not modelled.
"""


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "tokar"
    folder = ROOT / "build" / "yield"
    folder.mkdir(parents=True, exist_ok=True)
    # the kit's osdi devices, as the run loaded them
    init = run / "spice"
    if not (init / ".spiceinit").is_file():
        raise SimulationError(f"no .spiceinit in {init}")
    os.environ["SPICE_USERINIT_DIR"] = str(init)
    samples = sample_figures(run, folder)
    offsets = comparator_offsets(run)
    sigma = sigmas(samples)
    sigma["comparator_v"] = float(np.std(offsets, ddof=1))
    rng = np.random.default_rng(SEED)

    result = {"parts": PARTS, "seed": SEED, "commit": commit(run), "samples": SAMPLES,
              "comparator_samples": len(offsets), "sigmas": sigma, "corners": {}}
    pooled = {"trimmed": [], "untrimmed": [], "error_mv": [], "untrimmed_mv": []}
    for corner in CORNERS:
        nominal = tokar.from_json((run / "spec" / "model" / corner / "parameters.json").read_text())
        codes, trimmed, untrimmed = draw(nominal, sigma, offsets, rng)
        drift = drift_samples(run, corner)
        result["corners"][corner] = {
            **spread(trimmed, untrimmed, drift),
            "code_low": int(codes.min()), "code_high": int(codes.max()),
            "model_trimmed_worst_mv": float(trimmed.max()),
        }
        pooled["trimmed"] += list(trimmed)
        pooled["untrimmed"] += list(untrimmed)
        pooled["error_mv"] += list(drift["error_mv"])
        pooled["untrimmed_mv"] += list(drift["untrimmed_mv"])
    result.update(spread(np.array(pooled["trimmed"]), np.array(pooled["untrimmed"]),
                         {name: np.array(pooled[name]) for name in ("error_mv", "untrimmed_mv")}))
    (folder / "yield.json").write_text(json.dumps(result, indent=1) + "\n")
    (ROOT / "doc" / "yield.rst").write_text(report(result))
    for corner in CORNERS:
        r = result["corners"][corner]
        print(f"{corner}: yield {r['yield_15_pct']:.2f} % within 15 mV, {r['yield_10_pct']:.2f} % within 10 mV; "
              f"trimmed {r['model_trimmed_mean_mv']:.2f} ± {r['model_trimmed_sigma_mv']:.2f} mV "
              f"(transistors {r['drift_trimmed_mean_mv']:.2f} ± {r['drift_trimmed_sigma_mv']:.2f})")
    print(f"yield_15_pct = {result['yield_15_pct']:.3f}")
    print(f"yield_10_pct = {result['yield_10_pct']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, tokar.ModelError, OSError, KeyError, ValueError) as error:
        print(f"yield: {error}", file=sys.stderr)
        sys.exit(1)
