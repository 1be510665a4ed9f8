import math
import subprocess

import pytest

from meisa import model, spice
from meisa.spice import SpiceError
from test_spice import CASES, ROOT

FEMTO = 1e-15


def test_farads():
    assert model.farads("5.038e-13") == pytest.approx(5.038e-13)
    assert model.farads("504f") == pytest.approx(504 * FEMTO)
    assert model.farads("0.5p") == pytest.approx(0.5e-12)
    assert model.farads("2.5fF") == pytest.approx(2.5 * FEMTO)
    for word in ("eighty", "5x", "", "1e-13e"):
        with pytest.raises(SpiceError):
            model.farads(word)


def test_wiring_of_the_core():
    found = model.wiring(CASES / "core_wiring.spice")
    assert found["v1_across"] == pytest.approx(500 * FEMTO)
    assert found["v1p_wiring"] == pytest.approx(80 * FEMTO)
    assert found["v1n_wiring"] == pytest.approx(26 * FEMTO)
    assert found["v2p_wiring"] == pytest.approx(6 * FEMTO)
    assert found["v2_across"] == pytest.approx(500 * FEMTO)
    assert found["v2n_wiring"] == 0


def test_wiring_fails_without_the_core_or_on_a_garbled_value():
    with pytest.raises(SpiceError, match="no subcircuit meisa_core"):
        model.wiring(CASES / "divider_netlist.sp")
    with pytest.raises(SpiceError, match="not a number"):
        model.wiring(CASES / "core_garbled.spice")
    with pytest.raises(OSError):
        model.wiring(CASES / "missing.spice")


def test_excess_phase_as_zero_or_pole():
    lead, lag = model.excess_phase(0.6)
    assert lag == 0 and lead * model.W_TONE == pytest.approx(math.tan(math.radians(0.6)))
    lead, lag = model.excess_phase(-0.6)
    assert lead == 0 and lag * model.W_TONE == pytest.approx(math.tan(math.radians(0.6)))


FIGURES = {"gm_hi_uav": 3.0, "gm_lo_nav": 300.0, "gm_gf1_nav": 320.0, "rout_diff_hi_gohm": 0.4,
           "rout_diff_lo_gohm": 4.0, "cin_hi_ff": 35.0, "cin_lo_ff": 21.0, "cout_hi_ff": 215.0,
           "cout_lo_ff": 8.0, "excess_phase_hi_deg": -0.04, "excess_phase_lo_deg": 0.6,
           "gm_cm_hi_pct_mv": -0.3, "gm_cm_lo_pct_mv": -0.2, "gcm_hi_uas": 6.0,
           "gcm_lo_uas": 0.4, "cm_offset_hi_mv": -1.0, "cm_offset_lo_mv": 20.0}
BUFFER = {"buffer_gain": 0.98, "buffer_cin_ff": 3.0}


def test_parameters_in_si_units():
    params = model.parameters(FIGURES, BUFFER, {"v1_across": 5e-13})
    assert params["gm_hi"] == pytest.approx(3e-6)
    assert params["gm_lo"] == pytest.approx(3e-7)
    assert params["gm_gf1"] == pytest.approx(3.2e-7)
    assert params["rout_hi"] == pytest.approx(4e8)
    assert params["cout_hi"] == pytest.approx(215 * FEMTO)
    assert params["kcm_hi"] == pytest.approx(-3.0)
    assert params["voff_lo"] == pytest.approx(0.02)
    assert params["gcm_lo"] == pytest.approx(4e-7)
    assert params["tlag_hi"] > 0 == params["tlead_hi"]
    assert params["tlead_lo"] > 0 == params["tlag_lo"]
    assert params["buffer_cin"] == pytest.approx(3 * FEMTO)
    assert params["v1_across"] == 5e-13


@pytest.mark.parametrize("key", ["gm_hi_uav", "rout_diff_lo_gohm", "cout_hi_ff", "gcm_lo_uas"])
def test_parameters_refuse_a_negative_figure(key):
    with pytest.raises(SpiceError, match="out of range"):
        model.parameters({**FIGURES, key: -FIGURES[key]}, BUFFER, {})


# VERILOG-A OTA
DECK = """* model ota
.model ota ota_model gm=2e-6 rout=1e9 tlead={tlead} tlag={tlag} kcm=-3 gcm=5e-6 voff=0.004
vvcm vcm 0 0.9
vinp inp 0 dc {cm} ac 0.5
vinn inn 0 dc {cm} ac -0.5
{outputs}
n1 inp inn outp outn vcm ota
.control
pre_osdi {osdi}
op
echo "cm_v = $&v(outp)"
ac lin 1 52k 52k
{measure}
.endc
.end
"""
HELD = "vop outp 0 0.9\nvon outn 0 0.9"
GM = ('let g = mag(i(vop))\necho "gm = $&g"\n'
      'let p = 180/pi*ph(i(vop))\necho "phase = $&p"')


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    path = tmp_path_factory.mktemp("osdi") / "ota.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model" / "ota.va"), "-o", str(path)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return path


def simulate(tmp_path, osdi, tlead=0, tlag=0, cm=0.9, outputs=HELD, measure=GM):
    deck = DECK.format(tlead=tlead, tlag=tlag, cm=cm, outputs=outputs, measure=measure,
                       osdi=osdi)
    return spice.run(deck, tmp_path, "ota")


def test_model_ota_sources_gm_at_outp(tmp_path, osdi):
    figures = simulate(tmp_path, osdi)
    assert figures["gm"] == pytest.approx(2e-6, rel=1e-6)
    assert abs(figures["phase"]) < 1e-6


@pytest.mark.parametrize("degrees", [0.6, -0.6])
def test_model_ota_excess_phase(tmp_path, osdi, degrees):
    lead, lag = model.excess_phase(degrees)
    figures = simulate(tmp_path, osdi, tlead=lead, tlag=lag)
    assert figures["phase"] == pytest.approx(degrees, rel=1e-3)
    assert figures["gm"] == pytest.approx(2e-6, rel=1e-4)


def test_model_ota_gm_follows_input_common_mode(tmp_path, osdi):
    assert simulate(tmp_path, osdi, cm=0.89)["gm"] == pytest.approx(2e-6 * 1.03, rel=1e-6)


def test_model_ota_output_resistance_and_common_mode(tmp_path, osdi):
    loaded = "rload outp outn 1e9"
    figures = simulate(tmp_path, osdi, outputs=loaded,
                       measure='let a = mag((v(outp)-v(outn))/(v(inp)-v(inn)))\necho "gain = $&a"')
    assert figures["cm_v"] == pytest.approx(0.904, abs=1e-6)
    assert figures["gain"] == pytest.approx(2e-6 * 5e8, rel=1e-6)
