"""gtmeas.noise: the loop's noise estimate from its three noise runs"""

import importlib.util
import math
import subprocess
from pathlib import Path

import pytest

from gtmeas import noise

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("make_cases", ROOT / "tests/cases/noise/make_cases.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)

# 10 and 5 pA/rtHz white, on 300 ps a cycle for 48 cycles: q^2 = 48 i^2 t / 2 for each pump;
# 40 uA is 40 aC a ps, and on 100 fF 0.4 mV/ps
UP_AC = math.sqrt(48 * (10e-12) ** 2 * 300e-12 / 2) * 1e18
DN_AC = UP_AC / 2
PUMP_FRAME_PS = math.hypot(UP_AC, DN_AC) / 40 / 48
# 100 nV/rtHz through a 1 GHz pole at VINT: its change over a frame is sqrt(2) e sqrt(pi fp / 2)
OTA_STEP_MV = math.sqrt(2) * 100e-9 * math.sqrt(math.pi * 1e9 / 2) * 1e3
# 20 nV/rtHz through a 1 GHz pole: e sqrt(pi fp / 2)
FLASH_MV = 20e-9 * math.sqrt(math.pi * 1e9 / 2) * 1e3
# 8 nV/rtHz through a 10 GHz pole over 20 V/ns, sixteen inverters a path
NODE_PS = 8e-9 * math.sqrt(math.pi * 1e10 / 2) / 20 * 1e3
PATH_PS = NODE_PS * 4


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


@pytest.fixture
def run(tmp_path):
    cases.write_run(tmp_path)
    return tmp_path


def estimate(run):
    return noise.estimate(run / "pump", run / "flash", run / "dline", run / "timing",
                          run / "model.params")


def test_known_answer(run):
    f = estimate(run)
    assert f["pump_on_ps"] == pytest.approx(300, rel=1e-9)
    assert f["pump_up_ac"] == pytest.approx(UP_AC, rel=0.01)
    assert f["pump_dn_ac"] == pytest.approx(DN_AC, rel=0.01)
    assert f["vint_frame_step_mv"] == pytest.approx(OTA_STEP_MV, rel=0.01)
    assert f["flash1_mv"] == pytest.approx(FLASH_MV, rel=0.01)
    assert f["flash3_mv"] == pytest.approx(1.1 * FLASH_MV, rel=0.01)
    assert f["jitter_a_ps"] == pytest.approx(PATH_PS, rel=0.01)
    assert f["pump_frame_ps"] == pytest.approx(PUMP_FRAME_PS, rel=0.01)
    assert f["ota_frame_ps"] == pytest.approx(OTA_STEP_MV / (0.4 * 48), rel=0.01)
    assert f["flash_frame_ps"] == pytest.approx(math.sqrt(2) * 1.1 * FLASH_MV / (0.4 * 48), rel=0.01)
    assert f["dline_frame_ps"] == pytest.approx(math.sqrt(2) * PATH_PS / math.sqrt(48), rel=0.01)
    parts = ("pump_frame_ps", "ota_frame_ps", "flash_frame_ps", "dline_frame_ps")
    assert f["frame_rms_ps"] == pytest.approx(math.sqrt(sum(f[k] ** 2 for k in parts)), rel=1e-9)


def test_slow_noise_adds_over_the_frame():
    # 1 pA/rtHz from 10 to 100 kHz, far slower than a frame: the 48 pulses of 300 ps add
    # coherently, q = 48 t i sqrt(band)
    freq = cases.grid(400, 1e4, 1e5)
    q = noise.pulse_charge(freq, [1e-12] * len(freq), 300e-12)
    assert q == pytest.approx(48 * 300e-12 * 1e-12 * math.sqrt(9e4), rel=0.01)


def test_longer_pulse_lets_more_white_noise_through():
    freq = cases.grid(200, 1e3, 1e13)
    short = noise.pulse_charge(freq, [1e-11] * len(freq), 100e-12)
    long = noise.pulse_charge(freq, [1e-11] * len(freq), 400e-12)
    assert long / short == pytest.approx(2, rel=0.01)


def test_longer_reset_counts(run):
    edit(run / "timing" / "run.log", "reset_ps = 200", "reset_ps = 500")
    f = estimate(run)
    assert f["pump_on_ps"] == pytest.approx(600, rel=1e-9)
    assert f["pump_up_ac"] == pytest.approx(UP_AC * math.sqrt(2), rel=0.01)


@pytest.mark.parametrize("k", [0, 6])
def test_largest_code_step_at_either_end(run, k):
    # widen one code step to 150 ps, first or last: the pulse bound takes it
    text = (run / "model.params").read_text()
    for j in range(k + 1, 8):
        text = text.replace(f"delta{j}_ps {100 * j - 350}\n", f"delta{j}_ps {100 * j - 300}\n")
    (run / "model.params").write_text(text)
    assert estimate(run)["pump_on_ps"] == pytest.approx(350, rel=1e-9)


def test_sample_step_of_white_current():
    # the step over T of integrated white current grows as sqrt(T)
    freq = cases.grid(400, 1e5, 1e10)
    density = [1e-12 / (2 * math.pi * f * 1e-13) for f in freq]
    short = noise.sample_step(freq, density, 1e-9)
    long = noise.sample_step(freq, density, 4e-9)
    assert long / short == pytest.approx(2, rel=0.01)


def test_pumps_swapped_keep_the_frame(run):
    up = (run / "pump" / "pump_inoise_up").read_text()
    dn = (run / "pump" / "pump_inoise_dn").read_text()
    first = estimate(run)["pump_frame_ps"]
    (run / "pump" / "pump_inoise_up").write_text(dn)
    (run / "pump" / "pump_inoise_dn").write_text(up)
    f = estimate(run)
    assert f["pump_dn_ac"] == pytest.approx(UP_AC, rel=0.01)
    assert f["pump_up_ac"] == pytest.approx(DN_AC, rel=0.01)
    assert f["pump_frame_ps"] == pytest.approx(first, rel=1e-9)


@pytest.mark.parametrize("noisy", [1, 7])
def test_worst_comparator_at_either_end(run, noisy):
    quiet = (run / "flash" / "flash_noise_1").read_text()
    loud = (run / "flash" / "flash_noise_3").read_text()
    (run / "flash" / "flash_noise_3").write_text(quiet)
    (run / "flash" / f"flash_noise_{noisy}").write_text(loud)
    f = estimate(run)
    assert f[f"flash{noisy}_mv"] == pytest.approx(1.1 * FLASH_MV, rel=0.01)
    assert f["flash_frame_ps"] == pytest.approx(math.sqrt(2) * 1.1 * FLASH_MV / (0.4 * 48), rel=0.01)


def test_slower_edge_counts_more(run):
    log = run / "dline" / "run.log"
    log.write_text(log.read_text().replace("slew_pa3 = 20", "slew_pa3 = 10"))
    f = estimate(run)
    assert f["jitter_a_ps"] == pytest.approx(NODE_PS * math.sqrt(15 + 4), rel=0.01)
    assert f["jitter_b_ps"] == pytest.approx(PATH_PS, rel=0.01)


@pytest.mark.parametrize("damage", [
    lambda r: (r / "pump" / "pump_inoise_dn").unlink(),
    lambda r: (r / "pump" / "pump_noise_idle").unlink(),
    lambda r: (r / "timing" / "run.log").unlink(),
    lambda r: edit(r / "timing" / "run.log", "reset_ps = 200\n", ""),
    lambda r: edit(r / "timing" / "run.log", "reset_ps = 200", "reset_ps = -200"),
    lambda r: (r / "flash" / "flash_noise_5").unlink(),
    lambda r: (r / "dline" / "dline_noise_pb7").unlink(),
    lambda r: (r / "dline" / "run.log").unlink(),
    lambda r: (r / "model.params").unlink(),
    lambda r: (r / "pump" / "pump_inoise_up").write_text(""),
    lambda r: edit(r / "flash" / "flash_noise_2", "frequency", "freq"),
])
def test_missing_input_fails(run, damage):
    damage(run)
    with pytest.raises(noise.NoiseError):
        estimate(run)


def garble_line(path, replace):
    lines = path.read_text().splitlines()
    lines[5] = replace(lines[5])
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("replace", [
    lambda line: line + " 1.0",                                   # a field too many
    lambda line: line.split()[0],                                 # a field short
    lambda line: line.replace(line.split()[1], "x"),              # not a number
    lambda line: line.replace(line.split()[1], "nan"),            # the kit's negative noise
    lambda line: line.replace(line.split()[1], "-" + line.split()[1]),  # negative
    lambda line: line.replace(line.split()[0], "1.0e+02"),        # frequency falls
])
def test_garbled_spectrum_fails(run, replace):
    garble_line(run / "pump" / "pump_inoise_up", replace)
    with pytest.raises(noise.NoiseError):
        estimate(run)


@pytest.mark.parametrize("old,new", [
    ("slew_ax4 = 20\n", ""),              # a slew missing
    ("mid_bx2 = 0.6\n", ""),              # an operating point missing
    ("mid_bx2 = 0.6", "mid_bx2 = 1.2"),   # held at a rail, not switching
    ("slew_ax4 = 20", "slew_ax4 = 0"),    # no slew
    ("supply_v = 1.2\n", ""),
    ("slew_ax4 = 20", "slew_ax4 = 20\nslew_ax4 = 20"),  # printed twice
])
def test_bad_dline_log_fails(run, old, new):
    edit(run / "dline" / "run.log", old, new)
    with pytest.raises(noise.NoiseError):
        estimate(run)


@pytest.mark.parametrize("old,new", [
    ("kup_mid_ua 40\n", ""), ("cint_ff 100", "cint_ff 0"), ("kdn_mid_ua 40", "kdn_mid_ua x"),
    ("delta3_ps -50\n", ""),                      # a balance point missing
    ("delta3_ps -50", "delta3_ps -200"),           # balance points out of order
])
def test_bad_params_fail(run, old, new):
    edit(run / "model.params", old, new)
    with pytest.raises(noise.NoiseError):
        estimate(run)


def test_bad_arguments_fail():
    with pytest.raises(noise.NoiseError):
        noise.sample_step([1.0, 2.0], [1.0, 1.0], 0)
    with pytest.raises(noise.NoiseError):
        noise.pulse_charge([1.0, 2.0], [1.0, 1.0], 0)
    with pytest.raises(noise.NoiseError):
        noise.pulse_charge([1.0, 2.0], [1.0, 1.0], 5e-9)      # longer than the period
    with pytest.raises(noise.NoiseError):
        noise.frame_ps(1e-16, 40, 1.0, 1.0, 1.0, 0.0)
    with pytest.raises(noise.NoiseError):
        noise.frame_ps(1e-16, 0, 1.0, 1.0, 1.0, 0.4)
    with pytest.raises(noise.NoiseError):
        noise.frame_ps(1e-16, 40, 1.0, -1.0, 1.0, 0.4)
    with pytest.raises(noise.NoiseError):
        noise.edge_jitter_ps([1e-3], [20.0, 20.0])


def test_command_exit_codes(run):
    args = ["python3", "-m", "gtmeas.noise", str(run / "pump"), str(run / "flash"),
            str(run / "dline"), str(run / "timing"), str(run / "model.params")]
    good = subprocess.run(args, cwd=ROOT, capture_output=True, text=True)
    assert good.returncode == 0 and "frame_rms_ps = " in good.stdout
    (run / "dline" / "dline_noise_ax0").unlink()
    bad = subprocess.run(args, cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode == 1
