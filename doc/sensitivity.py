"""Spread of the untrimmed peak gain over mismatch samples with the mismatch of one group of
devices taken out, at ss_cold, string 4 and DAC 30.

The kit draws each device's Vt offset scaled by 1/sqrt(l w mult), and its models pass mult to
nothing else, so mult=1e12 on a device line removes its mismatch and keeps every other draw.

    python3 doc/sensitivity.py RUN_FOLDER SAMPLES WORKERS
RUN_FOLDER is a schematic run folder of a plain deck at ss_cold (run.sp and cells.spice), for
example that of `signoff sim signoff/meisa_band.toml supply --corner ss_cold --schematic`.
"""
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CODES = "str2=1 str1=0 str0=0 dac4=1 dac3=1 dac2=1 dac1=1 dac0=0"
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
PROBE = """
.include cells.spice
.param {codes} iref_sel=0 pd=0 buf_off=0
.include {root}/benches/section.sp
vdd vdd 0 {{vdd}}
vref ref_supply 0 {{vdd}}
iiref ref_supply iref 1u
vinp inp_drv 0 dc 0.9 ac 0.5
vinn inn_drv 0 dc 0.9 ac -0.5
.control
set num_threads=1
optran 0 0 0 200n 40u 0
ac lin 101 47k 57k
let peak = db(vecmax(mag((v(outp)-v(outn))/(v(inp)-v(inn)))))
echo "peak_gain_db = $&peak"
.endc
.end
"""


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
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    head = re.sub(r"MC_MM_SWITCH=0", "MC_MM_SWITCH=1", header)
    head = re.sub(r"\.option seed=\d+", f".option seed={seed}", head)
    (folder / "deck.sp").write_text(head + PROBE.format(codes=CODES, root=ROOT))
    out = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                         text=True, env={"ROOT": str(ROOT), "PATH": "/usr/bin:/bin:/usr/local/bin"})
    found = re.findall(r"^peak_gain_db = (\S+)", out.stdout, re.M)
    if len(found) != 1:
        raise RuntimeError(f"{folder}: no peak gain in the ngspice output")
    return float(found[0])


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
