import sys

import numpy as np

from meisa import measure, spice, trim
from meisa.bench import PERIODS, vectors
from meisa.codes import held
from meisa.trim import (F_TONE, SECTION, TrimError, fresh_output, parser, paths,
                        report)

AMPLITUDES_MV = (20, 50, 100, 150, 200, 250, 300, 400, 500, 700, 1000)  # peak differential
DROP_DB = 1.0


def compression_point(amplitudes, gains_db, drop_db=DROP_DB):
    """Amplitude where the gain has fallen drop_db below the gain at the smallest amplitude,
    interpolated linearly between the two measured amplitudes around it; None when the gain
    never falls that far."""
    try:
        amplitudes = np.asarray(amplitudes, dtype=float)
        gains_db = np.asarray(gains_db, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("amplitudes and gains must be numbers") from None
    if amplitudes.ndim != 1 or gains_db.shape != amplitudes.shape:
        raise ValueError("amplitudes and gains need one dimension and equal lengths")
    if len(amplitudes) < 2:
        raise ValueError(f"{len(amplitudes)} amplitudes, a compression needs at least 2")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(gains_db))):
        raise ValueError("an amplitude or gain is not finite")
    if amplitudes[0] <= 0 or np.any(np.diff(amplitudes) <= 0):
        raise ValueError("amplitudes must be positive and increasing")
    if not drop_db > 0:
        raise ValueError(f"drop {drop_db} dB: it must be positive")

    limit = gains_db[0] - drop_db
    for i in range(1, len(amplitudes)):
        if gains_db[i] <= limit:
            a_lo, a_hi = amplitudes[i - 1], amplitudes[i]
            g_lo, g_hi = gains_db[i - 1], gains_db[i]
            return float(a_lo + (a_hi - a_lo) * (g_lo - limit) / (g_lo - g_hi))
    return None


def tone(header, netlist, folder, codes, amplitude_mv):
    """gain_db, phase_deg and thd_dbc at 52 kHz of one tone run at the codes, its record kept
    as tone_<amplitude>mv.txt."""
    name = f"tone_{amplitude_mv}mv"
    params = held(codes, {"tone_peak": amplitude_mv / 1e3})
    deck = spice.compose(trim.ROOT / "benches" / "tone.sp", header, netlist, trim.ROOT, params,
                         "section", SECTION)
    out = fresh_output(folder, "tone.txt")
    kept = fresh_output(folder, f"{name}.txt")
    spice.run(deck, folder, name)
    if not out.is_file():
        raise spice.SpiceError(f"{out}: no such file")
    out.rename(kept)
    t, (vin, vout) = vectors(kept, 2)
    phase = (measure.fundamental(t, vout, F_TONE, PERIODS)[1]
             - measure.fundamental(t, vin, F_TONE, PERIODS)[1])
    return {"gain_db": measure.gain_db(t, vin, vout, F_TONE, PERIODS),
            "phase_deg": (phase + 180) % 360 - 180,
            "thd_dbc": measure.thd_dbc(t, vout, F_TONE, PERIODS, 5)}


def main(argv=None):
    try:
        command = parser("meisa.linearity", "Gain and THD against the tone amplitude.")
        header, netlist, folder = paths(command.parse_args(argv))
        codes = trim.trim(header, netlist, folder)
    except (TrimError, spice.SpiceError, ValueError, OSError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    report("string_code", codes["string"])
    report("dac_code", codes["dac"])
    report("gain_code", codes["gain"])

    # tone runs
    # A run that fails is reported and the others still run, because each takes about a
    # minute. The bench then exits 1.
    measured, failed = {}, []
    for amplitude in AMPLITUDES_MV:
        try:
            measured[amplitude] = tone(header, netlist, folder, codes, amplitude)
        except (TrimError, spice.SpiceError, ValueError, OSError) as error:
            failed.append(amplitude)
            print(f"linearity: tone at {amplitude} mV: {error}", file=sys.stderr)
            continue
        for name, value in measured[amplitude].items():
            report(f"{name}_{amplitude}mv", value)

    # compression against the smallest tone
    smallest = AMPLITUDES_MV[0]
    if smallest not in measured:
        print(f"linearity: no compression point without the {smallest} mV tone", file=sys.stderr)
        return 1
    amplitudes = sorted(measured)
    gains = [measured[amplitude]["gain_db"] for amplitude in amplitudes]
    point = compression_point(amplitudes, gains)
    if point is None:
        print(f"compression: none up to {amplitudes[-1]} mV peak, where the gain is "
              f"{gains[-1] - gains[0]:+.2f} dB from the {smallest} mV gain")
    else:
        report("compression_in_mv", point)
        report("compression_out_mv", point * 10 ** ((gains[0] - DROP_DB) / 20))
    if failed:
        print(f"linearity: {len(failed)} tone runs failed: "
              f"{', '.join(f'{amplitude} mV' for amplitude in failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
