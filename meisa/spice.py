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

# ngspice processes started by this Python process
started = 0

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf"
FIGURE = re.compile(rf"^\s*([^\s=]+)\s*=\s*({NUMBER})\s*$", re.IGNORECASE)
# ngspice -p prints "ngspice N -> " before it reads each command, and "> " inside a block
PROMPT = re.compile(r"(?:ngspice \d+ -)?> ")
PROMPT_START = re.compile(r"^(?:ngspice \d+ -)?> ")
READS = 100000  # output chunks of one step of ngspice -p; a probe takes about a hundred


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
    global started
    started += 1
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
    errors = error_lines((done.stdout + done.stderr).splitlines())
    if errors:
        raise SpiceError(f"ngspice error on {folder / name}.sp: {errors[0]}")
    return expected(parse_figures(done.stdout), expect, name)


def expected(figures, expect, where):
    """The figures, once each expected one is there and finite."""
    for key in expect:
        if key not in figures:
            raise SpiceError(f"{where}: figure {key} missing from ngspice output")
        if not math.isfinite(figures[key]):
            raise SpiceError(f"{where}: figure {key} = {figures[key]} is not finite")
    return figures


def error_lines(lines):
    """Lines of ngspice output that report an error, command prompts stripped."""
    return [PROMPT_START.sub("", line).strip() for line in lines
            if PROMPT_START.sub("", line).lstrip().lower().startswith("error")]


def split_control(deck):
    """(deck with a .control block that only sets one thread, the commands of its own block
    without comments)."""
    lines = deck.splitlines()
    starts = [i for i, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [i for i, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise SpiceError("a deck to run interactively needs exactly one .control block")
    commands = [line.strip() for line in lines[starts[0] + 1:ends[0]]
                if line.strip() and not line.lstrip().startswith("*")]
    setup = [".control", "set num_threads=1", ".endc"]
    return "\n".join(lines[:starts[0]] + setup + lines[ends[0] + 1:]) + "\n", commands


# PROCESS DRIVEN OVER STDIN

class Interactive:
    """ngspice in pipe mode on a deck, run one step of commands at a time."""

    def __init__(self, deck, folder, name):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.sp").write_text(deck)
        (folder / ".spiceinit").write_text(SPICEINIT)
        self.deck = folder / f"{name}.sp"
        self.log = open(folder / f"{name}.log", "w")
        self.buffer = b""
        self.steps = 0
        self.output = []  # lines of the last step
        global started
        try:
            self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=folder,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT,
                                            env={**os.environ, "ROOT": str(ROOT)})
        except OSError as error:
            self.log.close()
            raise SpiceError(f"cannot start ngspice: {error}") from error
        started += 1

    def __enter__(self):
        return self

    def __exit__(self, kind, value, traceback):
        if kind is None:
            self.close()
        else:
            self.kill()

    def step(self, commands, expect=()):
        """Run the commands, then an echo of a mark; the figures printed before the mark."""
        self.steps += 1
        mark = f"end of step {self.steps}"
        text = "".join(f"{command}\n" for command in [*commands, f'echo "{mark}"'])
        try:
            self.process.stdin.write(text.encode())
            self.process.stdin.flush()
        except OSError:
            pass  # the process is gone, which the read reports
        self.output = []
        lines = self.output = self.read_to(mark)
        errors = error_lines(lines)
        if errors:
            raise SpiceError(f"ngspice error on {self.deck}, step {self.steps}: {errors[0]}")
        return expected(parse_figures("\n".join(lines)), expect,
                        f"{self.deck.name}, step {self.steps}")

    def read_to(self, mark):
        """Output lines up to the line `mark`.

        A dead process ends the read at end of file. A live one that has run the echo of the
        mark and prompts again without printing it would wait for input for ever, so a prompt
        after that echo ends the read too, both with an error."""
        lines, echoed = [], False
        for _ in range(READS):
            while b"\n" in self.buffer:
                raw, self.buffer = self.buffer.split(b"\n", 1)
                line = raw.decode(errors="replace").rstrip("\r")
                self.log.write(line + "\n")
                if line.strip() == mark:
                    self.log.flush()
                    return lines
                echoed = echoed or line.rstrip().endswith(f'echo "{mark}"')
                lines.append(line)
            if echoed and PROMPT.fullmatch(self.buffer.decode(errors="replace")):
                self.log.flush()
                raise SpiceError(f"ngspice on {self.deck} waits for input and never printed "
                                 f"'{mark}', see {self.log.name}")
            chunk = os.read(self.process.stdout.fileno(), 65536)
            if not chunk:
                self.log.write(self.buffer.decode(errors="replace"))
                self.log.flush()
                raise SpiceError(f"ngspice on {self.deck} ended with exit {self.process.wait()} "
                                 f"before '{mark}', see {self.log.name}")
            self.buffer += chunk
        self.log.flush()
        raise SpiceError(f"ngspice on {self.deck}: no '{mark}' in {READS} reads of its output")

    def close(self):
        """Quit ngspice; an exit other than 0 is an error."""
        try:
            self.process.stdin.write(b"quit\n")
            self.process.stdin.close()
        except OSError:
            pass
        rest = self.buffer + self.process.stdout.read()
        self.log.write(rest.decode(errors="replace"))
        self.log.close()
        code = self.process.wait()
        if code != 0:
            raise SpiceError(f"ngspice on {self.deck} quit with exit {code}, see {self.log.name}")

    def kill(self):
        """End ngspice after an error."""
        self.process.kill()
        self.process.wait()
        for stream in (self.process.stdin, self.process.stdout):
            try:
                stream.close()
            except OSError:
                pass
        self.log.close()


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
