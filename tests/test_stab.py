"""Tests of gtmeas/stab.py: known-answer loop, sign and gain errors caught, garbled input fails."""
import cmath
import math
import os
from pathlib import Path

import pytest

from gtmeas import stab

CASES = Path(__file__).parent / "cases"

# Hand computation for stab_twopole.spice: T = 100 / ((1 + jf/1M)(1 + jf/100M)).
# With f >> 1 MHz, |T| = 1 gives u^2 (1 + u^2) = 1 for u = f/100 MHz, u^2 = (sqrt 5 - 1)/2,
# u = 0.786, fc = 78.6 MHz; phase = -atan(78.6) - atan(0.786) = -89.27 - 38.17 = -127.44 deg,
# so PM = 52.6 deg. With twice the gain (stab_twopole_x2): fc = 125 MHz, PM = 39.1 deg.
PM_X1, FC_X1 = 52.56, 78.6e6
PM_X2 = 39.13


def two_pole(a0, f1, f2, sign=1.0):
    freq = [10 ** (3 + i / 40) for i in range(321)]
    gain = [sign * a0 / ((1 + 1j * f / f1) * (1 + 1j * f / f2)) for f in freq]
    return freq, gain


def test_phase_margin_known_answer():
    pm, fc = stab.phase_margin(*two_pole(100, 1e6, 1e8))
    assert pm == pytest.approx(PM_X1, abs=0.2)
    assert fc == pytest.approx(FC_X1, rel=0.01)


def test_phase_margin_catches_factor_two():
    pm, _ = stab.phase_margin(*two_pole(200, 1e6, 1e8))
    assert pm == pytest.approx(PM_X2, abs=0.2)
    assert abs(pm - PM_X1) > 10


def test_phase_margin_rejects_sign_error():
    with pytest.raises(stab.StabError):
        stab.phase_margin(*two_pole(100, 1e6, 1e8, sign=-1.0))


def test_phase_margin_rejects_no_gain_and_no_crossing():
    freq, gain = two_pole(0.5, 1e6, 1e8)
    with pytest.raises(stab.StabError):
        stab.phase_margin(freq, gain)
    freq, gain = two_pole(1e9, 1e6, 1e12)
    with pytest.raises(stab.StabError):
        stab.phase_margin(freq[:40], gain[:40])


def test_phase_margin_rejects_phase_above_zero():
    # phase rising to +200 deg before |T| = 1 (a resonance or a second loop): no margin to read
    freq = [10 ** (3 + i / 40) for i in range(321)]
    gain = [30 / (1 + f / 1e8) * cmath.exp(1j * math.radians(200 * min(1.0, f / 1e7))) for f in freq]
    with pytest.raises(stab.StabError):
        stab.phase_margin(freq, gain)


def test_worst_both_orders():
    assert stab.worst([62.0, 48.5, 70.1]) == 48.5
    assert stab.worst([70.1, 48.5, 62.0]) == 48.5
    with pytest.raises(stab.StabError):
        stab.worst([])


def test_broken_copy_moves_gate_and_inserts_source():
    text = (CASES / "stab_twopole.spice").read_text()
    copy, driver = stab.broken_copy(text, "stab_twopole", "XMSENSE", "tp_stab")
    assert driver == "N_FB"
    assert "XMSENSE VSSA STAB_X VSSA VSSA sg13_lv_nmos" in copy
    assert "VSTAB_INJ STAB_X N_FB DC 0 AC 1" in copy
    assert copy.startswith(".subckt tp_stab VSSA") and copy.rstrip().endswith(".ends tp_stab")


@pytest.mark.parametrize("text, cell, device", [
    ("", "stab_twopole", "XMSENSE"),                                   # missing netlist
    ((CASES / "stab_garbled.spice").read_text(), "stab_twopole", "XMSENSE"),  # cut short, no .ends
    ((CASES / "stab_twopole.spice").read_text(), "gt_nothere", "XMSENSE"),    # no such cell
    ((CASES / "stab_twopole.spice").read_text(), "stab_twopole", "XMNONE"),   # no such device
    ((CASES / "stab_twopole.spice").read_text(), "stab_twopole", "R1"),       # neither MOS nor E/G
])
def test_broken_copy_fails_on_bad_input(text, cell, device):
    with pytest.raises(stab.StabError):
        stab.broken_copy(text, cell, device, "x_stab")


def test_parse_wrdata_garbled():
    with pytest.raises(stab.StabError):
        stab.parse_wrdata("1e3 2.0\n1e4 1.0\n")
    with pytest.raises(stab.StabError):
        stab.parse_wrdata("1e3 2.0 0\n1e4 abc 0\n1e5 1 0\n1e6 1 0\n")
    with pytest.raises(stab.StabError):
        stab.parse_wrdata("")


# ---- end to end through ngspice: the loop is broken at G1's control input (the amplifier input)

def kit_env(tmp_path):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not Path(pdk, "ihp-sg13g2").is_dir():
        pytest.fail("PDK_ROOT with ihp-sg13g2 is needed for the ngspice tests")
    models = Path(pdk, "ihp-sg13g2/libs.tech/ngspice/models")
    header = tmp_path / "header.spice"
    header.write_text(f".lib {models}/cornerMOSlv.lib mos_tt\n.temp 27\n")
    osdi = sorted(Path(pdk, "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {p}\n" for p in osdi))
    os.environ["SPICE_USERINIT_DIR"] = str(tmp_path)
    return header


@pytest.mark.parametrize("case, want", [("stab_twopole.spice", PM_X1), ("stab_twopole_x2.spice", PM_X2)])
def test_run_loop_known_answer(tmp_path, case, want):
    header = kit_env(tmp_path)
    text = (CASES / case).read_text()
    pm, fc = stab.run_loop("tp", header, text, "stab_twopole", "G1", ["xdut 0 stab_twopole_stab"], [], tmp_path)
    assert pm == pytest.approx(want, abs=0.5)


def test_run_loop_sign_error_fails(tmp_path):
    header = kit_env(tmp_path)
    text = (CASES / "stab_twopole_pos.spice").read_text()
    with pytest.raises(stab.StabError):
        stab.run_loop("tp", header, text, "stab_twopole", "G1", ["xdut 0 stab_twopole_stab"], [], tmp_path)


def test_run_loop_garbled_netlist_fails(tmp_path):
    header = kit_env(tmp_path)
    with pytest.raises(stab.StabError):
        stab.run_loop("tp", header, (CASES / "stab_garbled.spice").read_text(), "stab_twopole", "XMSENSE",
                      ["xdut 0 stab_twopole_stab"], [], tmp_path)
