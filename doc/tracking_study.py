"""Arithmetic behind Tracking reference study: codes, reach, T and IB/Gm per corner for a
reference current that follows the needed law, from the calibration record at tt."""

import sys

# f0 / 52 kHz at tt from the calibration record (model, extracted core wiring)
DAC_COLUMNS = (0, 4, 8, 12, 14, 16, 20, 24, 28, 31)
F0_TT = (
    (0.538, 0.555, 0.572, 0.588, 0.596, 0.604, 0.619, 0.634, 0.649, 0.659),
    (0.585, 0.604, 0.622, 0.640, 0.649, 0.657, 0.674, 0.690, 0.706, 0.718),
    (0.642, 0.663, 0.683, 0.703, 0.713, 0.722, 0.741, 0.759, 0.777, 0.789),
    (0.710, 0.734, 0.757, 0.779, 0.790, 0.800, 0.821, 0.841, 0.861, 0.876),
    (0.797, 0.824, 0.850, 0.876, 0.888, 0.900, 0.924, 0.947, 0.970, 0.986),
    (0.906, 0.938, 0.968, 0.997, 1.011, 1.025, 1.053, 1.080, 1.106, 1.125),
    (1.052, 1.089, 1.125, 1.160, 1.177, 1.194, 1.227, 1.259, 1.290, 1.313),
    (1.252, 1.297, 1.341, 1.384, 1.405, 1.426, 1.466, 1.506, 1.544, 1.572),
)

# CORNERS
# f0 / 52 kHz at string 4, DAC 14 with 1 uA on iref (calibration), temperature, res_high_po
# sheet resistance against its 325 ohm/sq, and the default-mode trim with its T (model bench)
CORNERS = {
    "tt": (0.888, 27, 0.0, (5, 12), 3.8),
    "ss_cold": (0.909, -40, 45 / 325, (4, 29), 5.6),
    "ss_hot": (0.663, 85, 45 / 325, (7, 6), 2.3),
    "ff_cold": (1.239, -40, -48 / 325, (1, 29), 7.6),
    "ff_hot": (0.908, 85, -48 / 325, (4, 30), 4.7),
    "ss_hot_cap_low": (0.832, 85, 45 / 325, (5, 22), 4.1),
}
LAW = {-40: 0.764, 0: 0.902, 27: 1.0, 60: 1.125, 85: 1.224}  # iref that holds f0, iref sweep
F0_PER_IREF = 0.65  # f0 moves 0.65% per percent of iref near the trimmed codes
SLOPE_FACTOR = 1.3


def f0_tt(string, dac):
    for left, right in zip(range(len(DAC_COLUMNS) - 1), range(1, len(DAC_COLUMNS))):
        if DAC_COLUMNS[left] <= dac <= DAC_COLUMNS[right]:
            share = (dac - DAC_COLUMNS[left]) / (DAC_COLUMNS[right] - DAC_COLUMNS[left])
            return F0_TT[string][left] * (1 - share) + F0_TT[string][right] * share
    raise ValueError(f"DAC code {dac}")


def thermal_voltage(temp):
    return 1.380649e-23 * (temp + 273.15) / 1.602177e-19


def reference(scale, ptat_share, temp, res_shift):
    """Reference current in uA: PTAT over Rp scales as 1/R, constant-gm as 1/R^2."""
    r = 1 + res_shift
    return scale * LAW[temp] * (ptat_share / r + (1 - ptat_share) / r ** 2)


def trimmed(corner, current):
    """Lowest string whose DAC range holds 52 kHz, the closest DAC code there, and the reach."""
    at_nominal, *_ = CORNERS[corner]
    gain = at_nominal / f0_tt(4, 14) * current ** F0_PER_IREF
    reach = (gain * f0_tt(0, 0), gain * f0_tt(7, 31))
    for string in range(8):
        if gain * f0_tt(string, 0) <= 1 <= gain * f0_tt(string, 31):
            dac = min(range(32), key=lambda code: abs(gain * f0_tt(string, code) - 1))
            return string, dac, reach
    return None, None, reach


def row(corner, scale, ptat_share):
    """At a fixed trimmed Gm, 1 + T grows as IB, and IB/Gm = 2 n Ut (1 + T)."""
    _, temp, res_shift, (string_default, dac_default), t_default = CORNERS[corner]
    current = reference(scale, ptat_share, temp, res_shift)
    string, dac, reach = trimmed(corner, current)
    ib = current * (72 + dac) / (72 + 12)
    t = (1 + t_default) * current * (72 + dac) / (72 + dac_default) - 1
    ib_over_gm = 2 * SLOPE_FACTOR * thermal_voltage(temp) * (1 + t)
    return current, string, dac, reach, ib, t, ib_over_gm


def main():
    for scale, ptat_share in ((1.0, 0.4), (1.2, 0.4), (1.2, 1.0)):
        print(f"reference {scale:.1f} uA at tt, 27 C; PTAT share {ptat_share:.1f}")
        for corner in CORNERS:
            current, string, dac, reach, ib, t, ib_over_gm = row(corner, scale, ptat_share)
            print(f"  {corner:15s} {current:5.2f} uA  codes ({string}, {dac})  "
                  f"reach {reach[0]:.2f} to {reach[1]:.2f}  IB {ib:.2f}  T {t:.1f}  "
                  f"IB/Gm {ib_over_gm:.2f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
