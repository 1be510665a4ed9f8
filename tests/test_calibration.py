import math

import pytest

from meisa import calibration
from meisa.calibration import CODES, CalibrationError

LSB = 1.007  # f0 ratio of a DAC step
COARSE = 1.12  # f0 ratio of a string step


def geometric():
    return {(s, d): 26e3 * COARSE ** s * LSB ** d for s, d in CODES}


def test_steps_of_a_known_table():
    found = calibration.steps(geometric())
    for low, high, mean in found["lsb"].values():
        assert (low, high, mean) == pytest.approx((0.7, 0.7, 0.7), rel=1e-9)
    assert all(span == pytest.approx(100 * (LSB ** 31 - 1), rel=1e-9)
               for span in found["span"].values())
    assert sorted(found["string"]) == [0, 14, 31]
    assert all(step == pytest.approx(12.0, rel=1e-9)
               for steps in found["string"].values() for step in steps)
    assert len(found["string"][14]) == 7
    assert found["reach"] == pytest.approx((0.5, 0.5 * COARSE ** 7 * LSB ** 31), rel=1e-9)
    assert found["reversals"] == []


def test_lsb_mean_of_uneven_steps():
    table = geometric()
    for d in range(16, 32):
        table[2, d] *= 1.007
    low, high, mean = calibration.steps(table)["lsb"][2]
    assert low == pytest.approx(0.7)
    assert high == pytest.approx(100 * (1.007 * 1.007 - 1))
    assert mean == pytest.approx((30 * 0.7 + 100 * (1.007 * 1.007 - 1)) / 31)


def test_a_reversal_is_reported_in_each_code():
    table = geometric()
    table[3, 9] = table[3, 8] * 0.999
    table[5, 20] = table[4, 20] / 1.001
    found = calibration.steps(table)
    assert found["reversals"] == [("dac", 3, 8), ("dac", 5, 19), ("string", 4, 20)]
    assert min(found["lsb"][3]) < 0


def test_equal_neighbours_are_a_reversal():
    table = geometric()
    table[0, 1] = table[0, 0]
    assert calibration.steps(table)["reversals"] == [("dac", 0, 0)]


def test_a_missing_code_fails():
    table = geometric()
    del table[6, 31]
    with pytest.raises(CalibrationError, match="missing"):
        calibration.steps(table)


@pytest.mark.parametrize("value", [math.nan, math.inf, 0.0, -52e3])
def test_a_value_that_is_not_a_frequency_fails(value):
    table = geometric()
    table[2, 7] = value
    with pytest.raises(CalibrationError, match="string 2, DAC 7"):
        calibration.steps(table)


def test_a_code_out_of_range_fails():
    table = geometric()
    table[8, 0] = 52e3
    with pytest.raises(CalibrationError, match="not a string and DAC code"):
        calibration.steps(table)


def test_altermod_sets_one_parameter_a_line():
    params = {f"{name}_{ota}": 1.0 for ota in ("hi", "lo")
              for name in calibration.OTA_PARAMETERS}
    params["rout_lo"] = 4.39e9
    params["gm_gf1"] = 3.5e-7
    lines = calibration.altered(params)
    assert len(lines) == 3 * len(calibration.OTA_PARAMETERS)
    assert "altermod ota_lo_va rout=4390000000" in lines
    assert "altermod ota_gf1_va rout=4390000000" in lines
    assert "altermod ota_gf1_va gm=3.5e-07" in lines and "altermod ota_lo_va gm=1" in lines
    assert all(line.count("=") == 1 for line in lines)
    params["gm_hi"] = math.nan
    with pytest.raises(CalibrationError, match="gm_hi"):
        calibration.altered(params)
