import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

from meisa.spice import NUMBER
from meisa.codes import DACS, GAINS, STRINGS
from meisa.trim import RECORD, RECORD_FIELDS

CONFIG = "signoff/meisa_band.toml"
RUN = "build/signoff/meisa_band"
OUT = "records/trim_codes.csv"
PHASE = re.compile(rf"(\d+):(\d+):(?:{NUMBER})", re.IGNORECASE)  # nan where it was nan
READING = re.compile(rf"(\d+):(?:{NUMBER})", re.IGNORECASE)


class RecordError(RuntimeError):
    pass


def tables(config):
    """The configuration and the files it includes, as tables."""
    found = tomllib.loads(Path(config).read_text())
    included = found.get("include", [])
    parts = [table for path in ([included] if isinstance(included, str) else included)
             for table in tables(path)]
    return parts + [found]


def points(config, corners=None, samples=None):
    """(corner, sample) of each trim run that the trim rows ask for, sample None for the
    plain corner. corners and samples narrow it as `signoff sim --corner --samples` does;
    the samples are numbered 1 to N, as in a run without --seed."""
    parts = tables(config)
    known = [corner["name"] for part in parts for corner in part.get("corner", [])]
    found = {}
    for row in (row for part in parts for row in part.get("spec", [])):
        if not row["figure"].startswith("trim."):
            continue
        count = row.get("samples", 0)
        if count and samples is not None:
            if samples == 0:
                continue
            count = samples
        if count and "corners" not in row:
            raise RecordError(f"row {row['name']} has samples and names no corners")
        for corner in row.get("corners", known):
            if corners is None or corner in corners:
                for sample in range(1, count + 1) or [None]:
                    found[corner, sample] = True
    if not found:
        raise RecordError(f"{config}: no trim run at corners {corners}")
    return list(found)


def folder_name(corner, sample):
    """signoff's run folder of a point: "ss_cold" or "ss_cold_sample_3"."""
    return re.sub(r"[^\w.+-]", "_", corner if sample is None else f"{corner} sample {sample}")


def number(text):
    """The finite number a field holds, or None."""
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def code(text, count):
    """The code 0 to count - 1 a field holds, or None."""
    return int(text) if text.isascii() and text.isdigit() and int(text) < count else None


def problems(line, corner, sample):
    """What is wrong with a record line of the run at (corner, sample), as words."""
    wrong = []
    if (line["corner"], line["sample"]) != (corner, "" if sample is None else str(sample)):
        wrong.append(f"corner {line['corner']!r} and sample {line['sample']!r} in another run's "
                     "folder")
    phases = [PHASE.fullmatch(word) for word in line["phases"].split()]
    if not all(match and code(match[1], STRINGS) is not None and code(match[2], DACS) is not None
               for match in phases):
        wrong.append(f"phases {line['phases']!r}")
    if line["probes"] != str(len(phases)):
        wrong.append(f"probes {line['probes']!r} for {len(phases)} phases")
    readings = [READING.fullmatch(word) for word in line["gains"].split()]
    if not all(match and code(match[1], GAINS) is not None for match in readings):
        wrong.append(f"gains {line['gains']!r}")
    if line["error"]:
        if line["result"] != "fail":
            wrong.append(f"result {line['result']!r} with an error")
        return wrong
    if line["gain_probes"] != str(len(readings) - 1):
        wrong.append(f"gain probes {line['gain_probes']!r} for {len(readings)} gain readings")
    figures = [number(line[name]) for name in ("f0_hz", "f0_error_pct", "peak_gain_db")]
    if (code(line["string_code"], STRINGS) is None or code(line["dac_code"], DACS) is None
            or code(line["gain_code"], GAINS) is None):
        wrong.append(f"codes {line['string_code']!r} {line['dac_code']!r} "
                     f"{line['gain_code']!r}")
    if None in figures or number(line["gain_step_db"]) is None:
        wrong.append("f0_hz, f0_error_pct, peak_gain_db or gain_step_db is not a finite number")
    elif line["result"] != ("pass" if abs(figures[1]) <= 3 and abs(figures[2]) <= 1 else "fail"):
        wrong.append(f"result {line['result']!r} for f0 error {figures[1]:.3g}% "
                     f"and peak gain {figures[2]:.3g} dB")
    return wrong


def read_record(path, corner, sample):
    """The one line of a trim record, checked field by field."""
    if not path.is_file():
        raise RecordError(f"{path}: no trim record")
    try:
        with open(path, newline="") as source:
            rows = list(csv.reader(source))
    except (csv.Error, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: {error}") from None
    if len(rows) != 2 or tuple(rows[0]) != RECORD_FIELDS or len(rows[1]) != len(RECORD_FIELDS):
        raise RecordError(f"{path}: not a header and one line of {len(RECORD_FIELDS)} fields")
    line = dict(zip(RECORD_FIELDS, rows[1]))
    wrong = problems(line, corner, sample)
    if wrong:
        raise RecordError(f"{path}: garbled: {'; '.join(wrong)}")
    return line


def gather(run, wanted):
    """Record lines of the trim runs in run/spec/trim, one for each (corner, sample) wanted;
    every missing, garbled or unexpected record is reported at once."""
    folder = Path(run) / "spec" / "trim"
    if not folder.is_dir():
        raise RecordError(f"{folder}: no such folder")
    names = {folder_name(*point): point for point in wanted}
    errors = [f"{folder / name}: not a trim run of this configuration"
              for name in sorted(path.name for path in folder.iterdir()) if name not in names]
    lines = []
    for name, (corner, sample) in names.items():
        try:
            lines.append(read_record(folder / name / RECORD, corner, sample))
        except RecordError as error:
            errors.append(str(error))
    if errors:
        raise RecordError("\n".join([f"{folder}: {len(names)} trim runs expected, "
                                      f"faults found:", *errors]))
    return lines


def write(path, heading, lines):
    """The CSV with its heading as # lines, written whole or not at all."""
    path = Path(path)
    partial = path.with_name(path.name + ".partial")
    with open(partial, "w", newline="") as out:
        out.writelines(f"# {text}\n" for text in heading)
        writer = csv.DictWriter(out, RECORD_FIELDS)
        writer.writeheader()
        writer.writerows(lines)
    partial.replace(path)


def main(argv=None):
    command = argparse.ArgumentParser(prog="python3 -m meisa.records",
                                      description="Gather the trim records of a run.")
    command.add_argument("--run", default=RUN, help=f"run folder (default {RUN})")
    command.add_argument("--config", default=CONFIG, help=f"configuration (default {CONFIG})")
    command.add_argument("--corner", help="corners of a signoff sim run, comma-separated")
    command.add_argument("--samples", type=int, help="samples of a signoff sim run")
    command.add_argument("--out", default=OUT, help=f"output (default {OUT})")
    args = command.parse_args(argv)
    words = ["python3 -m meisa.records", f"--run {args.run}", f"--config {args.config}",
             *([f"--corner {args.corner}"] * bool(args.corner)),
             *([f"--samples {args.samples}"] * (args.samples is not None)), f"--out {args.out}"]
    try:
        lines = gather(args.run, points(args.config, args.corner and args.corner.split(","),
                                        args.samples))
        failed = sum(line["result"] == "fail" for line in lines)
        write(args.out, ["generated by meisa/records.py (make trim-records); do not edit",
                         f"command: {' '.join(words)}",
                         f"run folder: {args.run}; trims: {len(lines)}, failed: {failed}"],
              lines)
    except (RecordError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    print(f"{args.out}: {len(lines)} trim records from {args.run}, {failed} failed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
