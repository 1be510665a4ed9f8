import argparse
import csv
import math
import os
import re
import sys
from pathlib import Path

from meisa import blocks, measure, spice
from meisa.codes import DACS, GAIN_MID, GAINS, STRINGS, bits, deck_params, mode

ROOT = spice.ROOT
F_TONE = 52e3
SECTION = "meisa_band"
# The string search starts where most parts cross 52 kHz at DAC 14 (at string 5 in 33 of the 46
# trims of records/trim_codes.csv, at 6 in 11), so that one neighbour closes the bracket.
STRING_MID = 5
# Smallest step of tan(phase) per string code at DAC 14 taken for the first guess: 2 Q times the
# smallest coarse step of 8.7% (Trim range). The clip at 80 degrees flattens the step measured
# between two strings far from 52 kHz, which would throw the first guess too far.
STRING_SLOPE_MIN = 1.7
# tan(phase) at 52 kHz per DAC code near f0: 2 Q times the 0.7% f0 step of a DAC code
# (Trim range); only a first guess, so a corner's own step need not match it
DAC_SLOPE = 0.14
# gin's R1 + 2 Ut/IB in gain LSBs at gain code 16 is about this many times
# 10 - s at string s; only a first guess, which the first gain probe measures again
GAIN_UNITS = 24.0
# the peak gain is read as |H|/cos(phase) near f0 only
PHASE_READ_MAX = 45.0
# one line per trim in its run folder; phases holds string:dac:phase_deg of each probe, in
# probe order, and error the message of a trim that stopped
RECORD = "trim_record.csv"
RECORD_FIELDS = ("corner", "sample", "string_code", "dac_code", "gain_code", "probes",
                 "gain_probes", "f0_hz", "f0_error_pct", "peak_gain_db", "gain_step_db", "result",
                 "error", "phases", "gains")


class TrimError(RuntimeError):
    pass


def boundary(phase, lo, hi, known=lambda code: None, slope=None):
    """First code c in lo+1..hi with phase(c) >= 0, given phase(lo) < 0 and phase(hi) >= 0
    (lo and hi may lie one step outside the codes, unprobed).

    Where both ends are probed (known(code) gives a probed phase, or None), the next code is
    where tan(phase), near linear in f0 and so in the code, crosses zero. A guess misses
    when it neither halves the bracket nor halves the smallest |tan(phase)| probed at its
    ends; two misses in a row are followed by a halving, so the search never takes more than
    three times the probes of bisection. With one end probed, a nominal slope of
    tan(phase) per code, where given, takes the place of the other end."""
    misses = 0
    while hi - lo > 1:
        u_lo, u_hi = (None if known(c) is None else tan_of(known(c)) for c in (lo, hi))
        zero = None
        if misses < 2 and u_lo is not None and u_hi is not None:
            zero = lo + (hi - lo) * u_lo / (u_lo - u_hi)
        elif misses < 2 and slope and u_lo is not None:
            zero = lo - u_lo / slope
        elif misses < 2 and slope and u_hi is not None:
            zero = hi - u_hi / slope
        guessed = zero is not None
        mid = min(hi - 1, max(lo + 1, math.floor((zero if guessed else (lo + hi) / 2) + 0.5)))
        width = hi - lo
        near = min(abs(u) for u in (u_lo, u_hi, math.inf) if u is not None)
        p_mid = phase(mid)
        if p_mid >= 0:
            hi = mid
        else:
            lo = mid
        missed = 2 * (hi - lo) > width and 2 * abs(tan_of(p_mid)) >= near
        misses = misses + 1 if guessed and missed else 0
    return hi


def tan_of(phase_deg):
    """tan(phase), with the phase clipped to +-80 degrees where the band-pass saturates."""
    return math.tan(math.radians(max(-80.0, min(80.0, phase_deg))))


def slope_of(p_a, p_b):
    """Step of tan(phase) from a code to the next."""
    return tan_of(p_b) - tan_of(p_a)


def search(probe, dac_mid=14):
    """Find (s, d) with the smallest |phase|; probe(s, d) returns the phase in degrees."""
    seen = {}

    def phase(s, d):
        if (s, d) not in seen:
            seen[s, d] = probe(s, d)
            if not math.isfinite(seen[s, d]):
                raise TrimError(f"phase at string {s}, DAC {d} is {seen[s, d]}")
        return seen[s, d]

    # 1. direction, from STRING_MID and its neighbour on the side of 52 kHz
    lower = STRING_MID - 1 if phase(STRING_MID, dac_mid) >= 0 else STRING_MID
    upper = lower + 1
    p_lower, p_upper = phase(lower, dac_mid), phase(upper, dac_mid)
    if p_upper <= p_lower:
        raise TrimError(f"f0 does not rise from string {lower} to {upper} "
                        f"(phase {p_lower:.3g} deg, then {p_upper:.3g} deg at DAC {dac_mid})")

    # 2. string boundary b: phase < 0 below b, >= 0 from b on
    # with the step of tan(phase) between those two strings as the slope of the first guess
    lo, hi = ((-1, lower) if p_lower >= 0 else (lower, upper) if p_upper >= 0
              else (upper, STRINGS))
    b = boundary(lambda s: phase(s, dac_mid), lo, hi, lambda s: seen.get((s, dac_mid)),
                 max(slope_of(p_lower, p_upper), STRING_SLOPE_MIN))

    # 3. neighbour: the lower string keeps the higher degeneration
    if b == 0:
        s = 0
    elif b == STRINGS:
        s = STRINGS - 1
    elif phase(b - 1, DACS - 1) >= 0:
        s = b - 1
    else:
        s = b

    # 4. DAC boundary c at s, starting from what is known
    below = [d for (t, d), p in seen.items() if t == s and p < 0]
    above = [d for (t, d), p in seen.items() if t == s and p >= 0]
    lo, hi = max(below, default=-1), min(above, default=DACS)
    if lo >= hi:
        raise TrimError(f"phase does not rise with the DAC code at string {s}")
    c = boundary(lambda d: phase(s, d), lo, hi, lambda d: seen.get((s, d)), DAC_SLOPE)
    candidates = [d for d in (c - 1, c) if 0 <= d < DACS]
    d = min(candidates, key=lambda d: abs(phase(s, d)))

    # 5. out of range: the sign never changed and the rail is more than half a step off
    if c in (0, DACS):
        rail, neighbour = (0, 1) if c == 0 else (DACS - 1, DACS - 2)
        step = abs(phase(s, rail) - phase(s, neighbour))
        if abs(phase(s, rail)) > step / 2:
            where = "above" if c == 0 else "below"
            raise TrimError(f"out of range: f0 stays {where} {F_TONE:.0f} Hz at string {s}, "
                            f"DAC {rail} (phase {phase(s, rail):.3g} deg, "
                            f"step {step:.3g} deg)")

    return {"string": s, "dac": d, "phase_deg": phase(s, d), "probes": len(seen)}


def peak_reading(figures):
    """Peak gain in dB read from the gain and phase at 52 kHz. Near f0 a second-order
    section gives |H| = H0 cos(phase), so the reading is |H|/cos(phase)."""
    phase = figures["phase_deg"]
    if not abs(phase) <= PHASE_READ_MAX:
        raise TrimError(f"phase {phase:.3g} deg is too far from f0 to read the peak gain")
    return figures["gain_db"] - 20 * math.log10(math.cos(math.radians(phase)))


def toward_zero(g, reading):
    """The gain code next to g on the side of 0 dB, or None past the codes."""
    found = g + (1 if reading < 0 else -1)
    return found if 0 <= found < GAINS else None


def gain_search(probe, s, at_mid):
    """Gain code whose peak gain is nearest 0 dB, from at_mid, the figures of the kept probe
    at code 16, and at most two more probes; probe(g) gives the figures at code g.

    gin's Gm goes as 1/(U - (g - 16)) in gain LSBs, with U about GAIN_UNITS (10 - s). The
    first code is computed from the reading at 16 with that U, the second with the U that the
    first probe measured, or is the first code's neighbour toward 0 dB where both agree, so
    that the step is measured at the landing code."""
    readings = {GAIN_MID: peak_reading(at_mid)}

    def read(g):
        readings[g] = peak_reading(probe(g))
        return readings[g]

    def landing(units):
        code = GAIN_MID + round(units * (1 - 10 ** (readings[GAIN_MID] / 20)))
        return min(GAINS - 1, max(0, code))

    first = landing(GAIN_UNITS * (10 - s))
    if first == GAIN_MID:
        second = toward_zero(GAIN_MID, readings[GAIN_MID])
    else:
        rise = read(first) - readings[GAIN_MID]
        units = (first - GAIN_MID) / (1 - 10 ** (-rise / 20)) if rise else 0
        second = landing(units) if units > abs(first - GAIN_MID) else None
        if second in (None, first):
            second = toward_zero(first, readings[first])
    if second is not None and second not in readings:
        read(second)

    g = min(readings, key=lambda code: abs(readings[code]))
    other = min((code for code in readings if code != g), key=lambda code: abs(code - g))
    step = (readings[g] - readings[other]) / (g - other)
    if g in (0, GAINS - 1) and abs(readings[g]) > abs(step) / 2:
        where = "below" if g == GAINS - 1 else "above"
        raise TrimError(f"out of range: the peak gain stays {where} 0 dB at gain code {g} "
                        f"({readings[g]:.3g} dB, step {step:.3g} dB)")
    return {"gain": g, "gain_probes": len(readings) - 1, "gain_step_db": step,
            "gain_readings": readings}


class Section:
    """The section in one ngspice process on a probe bench (benches/probe.sp unless told).
    Each probe sets the code sources, v followed by the prefix and the pin, and runs the
    bench's own analysis again, from rest."""

    def __init__(self, header, netlist, folder, fixture="section", params=None, deck="probe",
                 prefix=""):
        self.prefix = prefix
        deck = spice.compose(ROOT / "benches" / f"{deck}.sp", header, netlist, ROOT,
                             deck_params(0, 0, params, prefix), fixture, SECTION)
        deck, self.analysis = spice.split_control(deck)
        self.folder = Path(folder)
        self.ngspice = spice.Interactive(deck, folder, "probe")

    def __enter__(self):
        return self

    def __exit__(self, kind, value, traceback):
        self.ngspice.__exit__(kind, value, traceback)

    def probe(self, s, d, g=GAIN_MID):
        """gain_db and phase_deg at 52 kHz, with the sweep kept as sweep_{s}_{d}_{g}.txt."""
        # The last probe's vectors are destroyed first, so that an analysis that fails
        # leaves no old phase behind to be echoed again.
        levels = [f"alter v{pin} dc = {'@vdd[dc]' if bit else 0}"
                  for pin, bit in bits(s, d, g, self.prefix).items()]
        out = fresh_output(self.folder, "sweep.txt")
        kept = fresh_output(self.folder, f"sweep_{s}_{d}_{g}.txt")
        figures = self.ngspice.step(["destroy all", *levels, *self.analysis],
                                    expect=("tone_hz", "gain_db", "phase_deg"))
        if abs(figures["tone_hz"] - F_TONE) > 1e-3:
            raise spice.SpiceError(f"probe at string {s}, DAC {d}, gain {g}: gain and phase "
                                   f"read at {figures['tone_hz']} Hz, not {F_TONE:.0f} Hz")
        if not out.is_file():
            raise spice.SpiceError(f"{out}: no such file")
        out.rename(kept)
        return figures


def fresh_output(folder, name):
    """Path of a file a deck writes, removed first so that an old one is never read."""
    path = Path(folder) / name
    path.unlink(missing_ok=True)
    return path


def peak_of(path):
    """f0_hz and peak_gain_db of a one-vector magnitude sweep."""
    freq, values = spice.read_columns(path)
    if len(values) != 1:
        raise spice.SpiceError(f"{path}: {len(values)} vectors, a sweep writes one")
    f0, gain = measure.peak(freq, values[0])
    return {"f0_hz": f0, "peak_gain_db": 20 * math.log10(gain)}


def swept(folder, s, d, g=GAIN_MID):
    """f0_hz and peak_gain_db from the narrow sweep of the probe at the codes."""
    return peak_of(Path(folder) / f"sweep_{s}_{d}_{g}.txt")


def measure_sweep(header, netlist, folder, s, d, fixture="section", params=None, g=GAIN_MID):
    """f0_hz and peak_gain_db from a whole-decade sweep at the codes (trim range records)."""
    deck = spice.compose(ROOT / "benches" / "sweep.sp", header, netlist, ROOT,
                         deck_params(s, d, params, g=g), fixture, SECTION)
    out = fresh_output(folder, "sweep.txt")
    spice.run(deck, folder, f"sweep_{s}_{d}_{g}")
    return peak_of(out)


def trim(header, netlist, folder, fixture="section", params=None, probes=None, deck="probe",
         prefix="", extra_gains=()):
    """Trim the section in one ngspice process: the codes of the f0 search, then the gain
    code. params are added to the .param line of the deck, and probes, where given, keeps
    the answer to each probe of the f0 search in probe order. deck and prefix name the probe
    bench and the code sources (Section). extra_gains are probed last at the kept string and
    DAC codes, for the reach of the gain code."""
    with Section(header, netlist, folder, fixture, params, deck, prefix) as section:
        tester = simulated(section)
        found = {} if probes is None else probes
        codes = search(logged(found, lambda s, d: ask(tester, s, d, GAIN_MID)))
        s, d = codes["string"], codes["dac"]
        codes.update(gain_search(lambda g: ask(tester, s, d, g), s, found[s, d]))
        for g in extra_gains:
            if g not in codes["gain_readings"]:
                ask(tester, s, d, g)
        return codes


def degeneration(header, netlist, folder, s, d, params=None, g=GAIN_MID):
    """Smaller T of ota_hi and ota_lo, and IB/Gm of ota_hi, at the codes (ota bench)."""
    ota = blocks.ota_figures(header, netlist, folder, s, d, params=params, g=g)
    return {"degeneration_t": min(ota["degeneration_t_hi"], ota["degeneration_t_lo"]),
            "ib_over_gm_v": ota["ibias_hi_ua"] / ota["gm_hi_uav"]}


def parser(module, description):
    """Command line with --header, --netlist, --dir (defaults SIGNOFF_HEADER, ...)."""
    found = argparse.ArgumentParser(prog=f"python3 -m {module}", description=description)
    for name in ("header", "netlist", "dir"):
        found.add_argument(f"--{name}", default=os.environ.get(f"SIGNOFF_{name.upper()}"))
    return found


def paths(args):
    """Absolute (header, netlist, folder) of parsed arguments; all three are needed."""
    for name in ("header", "netlist", "dir"):
        if not getattr(args, name):
            raise TrimError(f"no {name}: give --{name} or SIGNOFF_{name.upper()}")
    return Path(args.header).resolve(), Path(args.netlist).resolve(), Path(args.dir).resolve()


def report(name, value):
    print(f"{name} = {value:.10g}")


def logged(probes, measure):
    """probe(s, d) for search(): the phase_deg of measure(s, d), whose figures are kept in
    probes[s, d] in probe order."""
    def probe(s, d):
        probes[s, d] = measure(s, d)
        return probes[s, d]["phase_deg"]
    return probe


def trimmed_figures(codes, swept_at):
    """What the trim bench prints: the codes, probes, f0, its error, peak gain and pass."""
    error_pct = 100 * (swept_at["f0_hz"] / F_TONE - 1)
    return {"string_code": codes["string"], "dac_code": codes["dac"],
            "gain_code": codes["gain"], "probes": codes["probes"],
            "gain_probes": codes["gain_probes"], "f0_hz": swept_at["f0_hz"],
            "f0_error_pct": error_pct, "peak_gain_db": swept_at["peak_gain_db"],
            "gain_step_db": codes["gain_step_db"],
            "mismatch_pass": int(abs(error_pct) <= 3 and abs(swept_at["peak_gain_db"]) <= 1)}


def gain_reach(folder, codes):
    """Peak gain at gain codes 0 and 31 against 16, and the largest f0 shift of the gain
    code, from the sweeps of the probes at the kept string and DAC codes."""
    s, d = codes["string"], codes["dac"]
    at = {g: swept(folder, s, d, g) for g in (0, GAIN_MID, GAINS - 1, codes["gain"])}
    return {"gain_reach_down_db": at[0]["peak_gain_db"] - at[GAIN_MID]["peak_gain_db"],
            "gain_reach_up_db": at[GAINS - 1]["peak_gain_db"] - at[GAIN_MID]["peak_gain_db"],
            "gain_f0_shift_pct": max((100 * (at[g]["f0_hz"] / at[GAIN_MID]["f0_hz"] - 1)
                                      for g in at), key=abs)}


def carry_step(folder, codes):
    """Peak gain step from gain code 15 to 16, the carry into the top bit, from the sweeps of
    the probes at the kept string and DAC codes; positive where the gain rises."""
    s, d = codes["string"], codes["dac"]
    return {"gain_carry_step_db": swept(folder, s, d, GAIN_MID)["peak_gain_db"]
            - swept(folder, s, d, GAIN_MID - 1)["peak_gain_db"]}


def write_record(folder, corner, sample, figures, probes, error=None, readings=None):
    """folder/trim_record.csv: a header and one line for the part, whether or not it trimmed.
    phases holds string:dac:phase_deg of each probe of the f0 search and gains
    gain:peak_db of each reading of the gain search, both in probe order."""
    line = {name: f"{figures[name]:.10g}" for name in RECORD_FIELDS if name in figures}
    line.update(corner=corner, sample=sample, probes=len(probes),
                result="pass" if figures.get("mismatch_pass") else "fail",
                error=" ".join(str(error).split()) if error else "",
                phases=" ".join(f"{s}:{d}:{measured['phase_deg']:.10g}"
                                for (s, d), measured in probes.items()),
                gains=" ".join(f"{g}:{value:.10g}" for g, value in (readings or {}).items()))
    Path(folder).mkdir(parents=True, exist_ok=True)
    with open(Path(folder) / RECORD, "w", newline="") as out:
        writer = csv.DictWriter(out, RECORD_FIELDS, restval="")
        writer.writeheader()
        writer.writerow(line)


# TESTER LINES
# The simulated section answers the same lines as a tester, so both trims share one path.
APPLY = re.compile(r"apply string (\d+) dac (\d+) gain (\d+)")


def apply_line(s, d, g):
    return f"apply string {s} dac {d} gain {g}"


def applied(line):
    """(s, d, g) of an apply line."""
    match = APPLY.fullmatch(line.strip())
    if not match:
        raise TrimError(f"not an apply line: {line.strip()!r}")
    return int(match.group(1)), int(match.group(2)), int(match.group(3))


def answer_line(figures):
    """The tester's answer 'gain_db phase_deg', each number as the shortest text that reads
    back to the same float."""
    return f"{float(figures['gain_db'])!r} {float(figures['phase_deg'])!r}\n"


def read_answer(line, s, d, g):
    """gain_db and phase_deg of a tester's answer to the codes."""
    codes = f"string {s}, DAC {d}, gain {g}"
    if not line:
        raise TrimError(f"no answer to {codes}: end of input")
    words = line.split()
    try:
        if len(words) != 2:
            raise ValueError
        gain_db, phase_deg = float(words[0]), float(words[1])
    except ValueError:
        raise TrimError(f"answer to {codes} is not two numbers "
                        f"'gain_db phase_deg': {line.strip()!r}") from None
    if not (math.isfinite(gain_db) and math.isfinite(phase_deg)):
        raise TrimError(f"answer to {codes} is not finite: {line.strip()!r}")
    return {"gain_db": gain_db, "phase_deg": phase_deg}


def ask(tester, s, d, g):
    """gain_db and phase_deg at the codes from a tester, given one apply line."""
    return read_answer(tester(apply_line(s, d, g)), s, d, g)


def on_stdin(line):
    """A tester on stdin and stdout."""
    print(line, flush=True)
    return sys.stdin.readline()


def simulated(section):
    """A tester on the section in ngspice. It shows each probe on stderr as it runs, because
    signoff shows a bench's output only when the bench ends."""
    def tester(line):
        figures = section.probe(*applied(line))
        print(f"{line}: phase {figures['phase_deg']:.4f} deg, gain {figures['gain_db']:.3f} dB",
              file=sys.stderr, flush=True)
        return answer_line(figures)
    return tester


def answer(s, d, g):
    """Print the codes to apply, read the tester's "gain_db phase_deg" at 52 kHz from stdin."""
    return ask(on_stdin, s, d, g)


def on_tester():
    """Trim a part on a tester: the same searches, each probe answered on stdin."""
    probes, gains = {}, {}
    try:
        codes = search(logged(probes, lambda s, d: answer(s, d, GAIN_MID)))
        s, d = codes["string"], codes["dac"]

        def gain_probe(g):
            gains[g] = answer(s, d, g)
            return gains[g]

        codes.update(gain_search(gain_probe, s, probes[s, d]))
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    kept = gains.get(codes["gain"], probes[s, d])
    report("string_code", s)
    report("dac_code", d)
    report("gain_code", codes["gain"])
    report("probes", codes["probes"])
    report("gain_probes", codes["gain_probes"])
    report("phase_deg", kept["phase_deg"])
    report("gain_db", kept["gain_db"])
    report("peak_gain_db", codes["gain_readings"][codes["gain"]])
    report("gain_step_db", codes["gain_step_db"])
    return 0


def main(argv=None):
    command = parser("meisa.trim", "Trim the section.")
    command.add_argument("--tester", action="store_true",
                         help="print the codes of each probe and read 'gain_db phase_deg' "
                              "from a tester on stdin")
    command.add_argument("--tracking", action="store_true",
                         help="iref_sel high, and T and IB/Gm of the OTAs at the trimmed codes")
    command.add_argument("--carry", action="store_true",
                         help="probe gain code 15 too and print the step of the carry into "
                              "the top gain bit")
    args = command.parse_args(argv)
    if args.tester:
        return on_tester()
    probes, figures, codes, error = {}, {}, {}, None
    started = spice.started
    # The reach of the gain code costs two probes, so it is measured at the corners only.
    corner_run = not os.environ.get("SIGNOFF_SEED")
    try:
        header, netlist, folder = paths(args)
    except TrimError as stop:
        print(f"trim: {stop}", file=sys.stderr)
        return 1
    try:
        fresh_output(folder, RECORD)
        extra_gains = (0, GAINS - 1) if corner_run else ()
        if args.carry:
            extra_gains += (GAIN_MID - 1,)
        codes = trim(header, netlist, folder, params=mode(args.tracking), probes=probes,
                     extra_gains=extra_gains)
        figures = trimmed_figures(codes, swept(folder, codes["string"], codes["dac"],
                                               codes["gain"]))
        if corner_run:
            figures.update(gain_reach(folder, codes))
        if args.carry:
            figures.update(carry_step(folder, codes))
        # The ota bench is a netlist of its own, so at a mismatch sample it would draw other
        # devices than the section's, and its T would not be the section's.
        if args.tracking and corner_run:
            figures.update(degeneration(header, netlist, folder, codes["string"], codes["dac"],
                                        mode(True), codes["gain"]))
        elif args.tracking:
            print("trim: T not measured at a mismatch sample", file=sys.stderr)
    except (TrimError, spice.SpiceError, ValueError, OSError) as stop:
        error = stop
        print(f"trim: {error}", file=sys.stderr)
    try:
        write_record(folder, os.environ.get("SIGNOFF_CORNER", ""),
                     os.environ.get("SIGNOFF_SEED", ""), figures, probes, error,
                     codes.get("gain_readings"))
    except OSError as failure:
        print(f"trim: no trim record written: {failure}", file=sys.stderr)
        return 1
    if error:
        return 1
    for name, value in figures.items():
        report(name, value)
    report("ngspice_runs", spice.started - started)
    return 0


if __name__ == "__main__":
    sys.exit(main())
