"""Spread of the untrimmed peak gain over mismatch samples with the mismatch of one group of
devices taken out, at ss_cold, string 4 and DAC 30, from the whole-decade sweep of the trim
range records (benches/sweep.sp).

The kit draws each device's Vt offset scaled by 1/sqrt(l w mult), and its models pass mult to
nothing else, so mult=1e12 on a device line removes its mismatch and keeps every other draw.

    python3 doc/sensitivity.py RUN_FOLDER SAMPLES WORKERS
RUN_FOLDER is a schematic run folder of a plain deck at ss_cold (run.sp and cells.spice), for
example that of `signoff sim signoff/meisa_band.toml supply --corner ss_cold --schematic`.
"""
import re
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from meisa import trim

CODES = (4, 30)
GROUPS = {  # name -> (cells, device-name pattern)
    "none": ((), None),
    "ota_lo and idac": (("ota_lo", "ota_lo_unit", "idac"), r"x"),
    "ota_lo sinks and bias, idac lo branches": (("ota_lo", "idac"), r"x(sink|bias|lo[12]_)"),
    "ota_lo string": (("ota_lo", "ota_lo_unit"), r"x(u\d|sw)"),
    "ota_lo pair": (("ota_lo",), r"xin"),
    "ota_lo folding sources and cascodes": (("ota_lo",), r"x(top|pdio|pref|cas)"),
    "ota_lo CMFB": (("ota_lo",), r"xcm"),
    "ota_hi": (("ota_hi",), r"x"),
    "ota_hi CMFB": (("ota_hi",), r"xcm"),
    "ota_hi folding sources and cascodes": (("ota_hi",), r"x(top|pdio|pref|cas)"),
}


def without_mismatch(cells, subckts, pattern):
    """The netlist with mult=1e12 on the kit devices of the named subcircuits that match."""
    lines, inside = [], None
    for line in cells.splitlines():
        if line.startswith(".subckt"):
            inside = line.split()[1]
        if (pattern and inside in subckts and re.match(pattern, line)
                and "sky130_fd_pr__" in line and "cap_mim" not in line and "res_" not in line):
            line += " mult=1e12"
        lines.append(line)
    return "\n".join(lines) + "\n"


def peak(folder, header, cells, seed):
    """Peak gain at the codes for one sample."""
    folder.mkdir(parents=True, exist_ok=True)
    header = re.sub(r"MC_MM_SWITCH=0", "MC_MM_SWITCH=1", header)
    (folder / "header.spice").write_text(re.sub(r"\.option seed=\d+", f".option seed={seed}",
                                                header))
    (folder / "cells.spice").write_text(cells)
    return trim.measure_sweep(folder / "header.spice", folder / "cells.spice", folder,
                              *CODES)["peak_gain_db"]


def main(run, samples, workers):
    run = Path(run)
    header = (run / "run.sp").read_text().split(".include cells.spice")[0]
    cells = (run / "cells.spice").read_text()
    jobs = {(name, seed): (Path("build/sensitivity") / f"{index}_{seed}",
                           without_mismatch(cells, *GROUPS[name]))
            for index, name in enumerate(GROUPS) for seed in range(1, samples + 1)}
    with ThreadPoolExecutor(workers) as pool:
        done = {key: pool.submit(peak, folder, header, netlist, key[1])
                for key, (folder, netlist) in jobs.items()}
    gain = {key: future.result() for key, future in done.items()}
    print("| mismatch taken out of | sigma | change, rms over the samples |")
    print("|---|---|---|")
    for name in GROUPS:
        values = [gain[name, seed] for seed in range(1, samples + 1)]
        change = [gain[name, seed] - gain["none", seed] for seed in range(1, samples + 1)]
        print(f"| {name} | {statistics.stdev(values):.3f} dB | "
              f"{statistics.pstdev(change):.3f} dB |")


if __name__ == "__main__":
    main(sys.argv[1], int(sys.argv[2]), int(sys.argv[3]))
