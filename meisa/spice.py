import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np


class SpiceError(RuntimeError):
    pass


ROOT = Path(__file__).resolve().parent.parent

# the kit's models are read in HSPICE compatibility mode, as signoff reads them
SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf"
FIGURE = re.compile(rf"^\s*([^\s=]+)\s*=\s*({NUMBER})\s*$", re.IGNORECASE)


def parse_figures(text):
    """Every line `name = number` of ngspice output, as name -> float (the last one wins)."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def run(deck, folder, name, expect=()):
    """Write folder/name.sp, run `ngspice -b name.sp` there, return the echoed figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                              capture_output=True, text=True,
                              env={**os.environ, "ROOT": str(ROOT)})
    except OSError as error:
        raise SpiceError(f"cannot start ngspice: {error}") from error
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SpiceError(f"ngspice exit {done.returncode} on {folder / name}.sp, "
                         f"see {folder / name}.log")
    errors = [line for line in (done.stdout + done.stderr).splitlines()
              if line.lstrip().lower().startswith("error")]
    if errors:
        raise SpiceError(f"ngspice error on {folder / name}.sp: {errors[0].strip()}")
    figures = parse_figures(done.stdout)
    for key in expect:
        if key not in figures:
            raise SpiceError(f"{name}: figure {key} missing from ngspice output")
        if not math.isfinite(figures[key]):
            raise SpiceError(f"{name}: figure {key} = {figures[key]} is not finite")
    return figures


def read_columns(path):
    """Read a wrdata file (columns x a x b ...) as (scale, [a, b, ...])."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise SpiceError(f"{path}:{number}: not numeric: {line.strip()[:60]}") from None
        if len(rows[-1]) != len(rows[0]):
            raise SpiceError(f"{path}:{number}: {len(rows[-1])} columns, "
                             f"the first line has {len(rows[0])}")
    if not rows:
        raise SpiceError(f"{path}: empty")
    table = np.array(rows)
    if table.shape[1] % 2:
        raise SpiceError(f"{path}: {table.shape[1]} columns, wrdata of real vectors "
                         "gives pairs (scale, value)")
    if not np.all(np.isfinite(table)):
        raise SpiceError(f"{path}: holds a value that is not finite")
    scale = table[:, 0]
    for column in range(2, table.shape[1], 2):
        if not np.array_equal(table[:, column], scale):
            raise SpiceError(f"{path}: scale column {column + 1} differs from column 1")
    return scale, [table[:, column] for column in range(1, table.shape[1], 2)]


FIXTURE = "$ROOT/benches/section.sp"


def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for line in text.lower().splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    return lines


def subcircuits(text):
    """(defined, instantiated) subcircuit names of a netlist."""
    defined, used = set(), set()
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            defined.add(words[1])
        elif words[0].startswith("x"):
            used.add([word for word in words if "=" not in word][-1])
    return defined, used


def missing_cells(netlist, top, cells=ROOT / "cells"):
    """Schematics of the cells below `top` that the netlist does not define, parents first.
    A listed cell comes from the netlist (drawn and extracted, or signoff's copy), so its
    schematic must not be included a second time."""
    defined, _ = subcircuits(Path(netlist).read_text())
    found, queue = [], [top]
    while queue:
        name = queue.pop(0)
        path = Path(cells) / f"{name}.spice"
        if not path.is_file():
            raise SpiceError(f"{name}: neither in {netlist} nor in {cells}")
        inner, used = subcircuits(path.read_text())
        for child in sorted(used - inner - defined):
            if not child.startswith("sky130_") and child not in found:
                found.append(child)
                queue.append(child)
    return [Path(cells) / f"{name}.spice" for name in found]


def compose(template_path, header, netlist, root, params, fixture="section", top=None,
            cells=ROOT / "cells"):
    """Deck text: title, includes, one .param line, then the template with $ROOT set and
    its section fixture replaced by benches/<fixture>.sp. With a top cell, the schematics
    below it that the netlist lacks are included too."""
    template_path = Path(template_path)
    for path in (template_path, Path(header), Path(netlist)):
        if not path.is_file():
            raise SpiceError(f"{path}: no such file")
    lines = [f"* meisa bench {template_path.stem}",
             f'.include "{Path(header).resolve()}"',
             f'.include "{Path(netlist).resolve()}"']
    if top:
        lines += [f'.include "{path.resolve()}"' for path in missing_cells(netlist, top, cells)]
    for key, value in params.items():
        if not math.isfinite(value):
            raise SpiceError(f"parameter {key} = {value} is not finite")
    if params:
        lines.append(".param " + " ".join(f"{key}={value:.12g}" for key, value in params.items()))
    body = template_path.read_text()
    if fixture != "section":
        if FIXTURE not in body:
            raise SpiceError(f"{template_path}: no {FIXTURE} to replace with {fixture}")
        body = body.replace(FIXTURE, f"$ROOT/benches/{fixture}.sp")
    body = body.replace("$ROOT", str(Path(root).resolve()))
    return "\n".join(lines) + "\n" + body
