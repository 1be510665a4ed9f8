"""Spread of the tracking-mode f0 change from 27 C to -40 C and to 85 C over mismatch samples,
with the mismatch of one group of devices taken out, at tt, 1.8 V and codes (5, 12), from the
whole-decade sweep of the trim range records (benches/sweep.sp).

    PYTHONPATH=. python3 doc/tracking_sensitivity.py RUN_FOLDER SAMPLES WORKERS
RUN_FOLDER is a schematic run folder of a plain deck at tt (run.sp and cells.spice), for
example that of `signoff sim signoff/meisa_band.toml supply --corner tt --schematic`, so that
ota_hi's string units keep their names.
"""
import re
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sensitivity import without_mismatch  # noqa: E402

from meisa import codes, drift, trim  # noqa: E402

CODES = (5, 12)
TEMPERATURES = (-40, 27, 85)
GROUPS = {  # name -> (cells, device-name pattern)
    "none": ((), None),
    "track_ref": (("track_ref",), r"x"),
    "bias, vg replica string": (("bias",), r"xstring"),
    "bias, source-node replica": (("bias",), r"x(input_rep|vs_)"),
    "bias, mirrors": (("bias",), r"x(ref|master|dac_|vbn_|vbp_)"),
    "idac": (("idac",), r"x"),
    "OTA strings and switches": (("ota_hi", "ota_lo", "ota_lo_unit"), r"x(r[pn]\d|u\d|sw)"),
    "OTA input pairs": (("ota_hi", "ota_lo"), r"xin"),
    "OTA sinks and their bias": (("ota_hi", "ota_lo"), r"x(sink|bias)"),
    "every group above": (("track_ref", "bias", "idac", "ota_hi", "ota_lo", "ota_lo_unit"),
                          r"x(?!cm|top|pdio|pref|cas|ncas|ccp|ccn)"),
}


def f0(folder, header, cells, seed, temp):
    """f0 at the codes for one sample at temp and 1.8 V, tracking reference."""
    header = re.sub(r"MC_MM_SWITCH=0", "MC_MM_SWITCH=1", header)
    header = re.sub(r"\.option seed=\d+", f".option seed={seed}", header)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "base.spice").write_text(header)
    (folder / "cells.spice").write_text(cells)
    point = drift.overridden(folder / "base.spice", folder, temp, 1.8)
    swept = trim.measure_sweep(point, folder / "cells.spice", folder, *CODES,
                               params=codes.mode(True))
    log = folder / f"sweep_{CODES[0]}_{CODES[1]}_{codes.GAIN_MID}.log"
    drift.check_temperature(log.read_text(), temp, str(log))
    return swept["f0_hz"]


def main(run, samples, workers):
    run = Path(run)
    header = (run / "run.sp").read_text().split(".include cells.spice")[0]
    cells = (run / "cells.spice").read_text()
    seeds = range(1, samples + 1)
    netlists = {name: without_mismatch(cells, *GROUPS[name]) for name in GROUPS}
    with ThreadPoolExecutor(workers) as pool:
        done = {(name, seed, temp): pool.submit(
                    f0, Path("build/tracking_sensitivity") / f"{index}_{seed}_{temp}", header,
                    netlists[name], seed, temp)
                for index, name in enumerate(GROUPS) for seed in seeds for temp in TEMPERATURES}
    found = {key: future.result() for key, future in done.items()}

    print("| mismatch taken out of | sigma at -40 C | sigma at 85 C |")
    print("|---|---|---|")
    for name in GROUPS:
        sigmas = []
        for temp in (-40, 85):
            change = [100 * (found[name, seed, temp] / found[name, seed, 27] - 1)
                      for seed in seeds]
            sigmas.append(statistics.stdev(change))
        print(f"| {name} | {sigmas[0]:.2f}% | {sigmas[1]:.2f}% |")


if __name__ == "__main__":
    main(sys.argv[1], int(sys.argv[2]), int(sys.argv[3]))
