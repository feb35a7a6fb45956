"""Model against transistors: gtmeas.agree."""
import pytest

from gtmeas import agree, model

CASES = "tests/cases"
DK = [2500] * 7
HEADER = model.HEADER + "\n"


def test_difference_known_answer():
    # cell 1 in path a every cycle, the rest half the time: 2 * 2500 * 24 counts of 38.147 fs
    frames = [[48, 24, 24, 24, 24, 24, 24]]
    assert agree.difference_ps(frames, 10.0, DK) == pytest.approx(37.684, abs=1e-3)


def test_difference_sign():
    frames = [[48, 24, 24, 24, 24, 24, 24]]
    assert agree.difference_ps(frames, 57.684, DK) == pytest.approx(-10.0, abs=1e-3)


def test_transistor_reading():
    reading, dk = agree.transistor_ps(f"{CASES}/tdc_m150.txt", 1)
    assert reading == pytest.approx(-362388 * 10000 / (2 * 16 * 2**14 * 48), rel=1e-9)
    assert dk == (2400, 2450, 2500, 2550, 2600, 2650, 2700)


def test_transistor_mean_of_frames():
    reading, _dk = agree.transistor_ps(f"{CASES}/tdc_m150.txt", 2)
    words = (-362388 - 371196) / 2
    assert reading == pytest.approx(words * 10000 / (2 * 16 * 2**14 * 48), rel=1e-9)


def write(tmp_path, body):
    p = tmp_path / "frames.txt"
    p.write_text(HEADER + body)
    return p


def test_model_frames_read(tmp_path):
    p = write(tmp_path, "-150 0 1 2 3 4 5 6 7\n-150 1 7 6 5 4 3 2 1\n")
    assert agree.read_frames(p, -150, 2) == [[1, 2, 3, 4, 5, 6, 7], [7, 6, 5, 4, 3, 2, 1]]


def test_model_frames_other_skew_fails(tmp_path):
    p = write(tmp_path, "150 0 1 2 3 4 5 6 7\n")
    with pytest.raises(agree.AgreeError):
        agree.read_frames(p, -150, 1)


def test_model_frames_too_few_fail(tmp_path):
    p = write(tmp_path, "0 0 1 2 3 4 5 6 7\n")
    with pytest.raises(agree.AgreeError):
        agree.read_frames(p, 0, 4)


def test_model_frames_garbled_fail(tmp_path):
    p = write(tmp_path, "0 0 1 2 x 4 5 6 7\n")
    with pytest.raises(agree.AgreeError):
        agree.read_frames(p, 0, 1)


def test_model_frames_count_out_of_range_fails(tmp_path):
    p = write(tmp_path, "0 0 1 2 49 4 5 6 7\n")
    with pytest.raises(agree.AgreeError):
        agree.read_frames(p, 0, 1)


def test_model_frames_missing_file_fails(tmp_path):
    with pytest.raises(agree.AgreeError):
        agree.read_frames(tmp_path / "none.txt", 0, 1)


# ---- the model's parameters from the tdc bench's own block runs

import importlib.util  # noqa: E402
import shutil  # noqa: E402
import subprocess  # noqa: E402
from pathlib import Path  # noqa: E402

from gtmeas import cal, corerun, flash, modelrun, ngspice, pump  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SYNTH = ROOT / CASES / "cal_synth"
PARAMS = ROOT / CASES / "model" / "tt_b7afc71.params"
DIRECT = [f"direct{d}" for d in range(8)]
LOOPS = [f"p{side}{d}" for side in "ab" for d in range(8)]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


make_cal = load("make_cal_synth", ROOT / CASES / "make_cal_synth.py")
bench = load("tdc_bench", ROOT / "benches" / "tdc.py")


def split_cal(tmp_path, source=SYNTH):
    """The direct and the oscillator settings of one cal run in two folders."""
    direct, loops = tmp_path / "cal_direct", tmp_path / "cal"
    for folder, names in ((direct, DIRECT), (loops, LOOPS)):
        folder.mkdir()
        for name in names:
            shutil.copy(source / f"{name}.txt", folder)
    return direct, loops


def test_cal_merge_matches_one_folder(tmp_path):
    direct, loops = split_cal(tmp_path)
    assert modelrun.cal_parameters(direct, loops) == modelrun.cal_parameters(SYNTH, SYNTH)


def test_cal_merge_takes_each_part_from_its_folder(tmp_path):
    # the oscillator folder's periods 7 ps longer than the synthetic run's
    make_cal.write_run(str(tmp_path / "direct"), skip=LOOPS)
    make_cal.write_run(str(tmp_path / "loops"), pa_ps=[p + 7 for p in make_cal.PA_PS],
                       skip=DIRECT)
    params, dk = modelrun.cal_parameters(tmp_path / "direct", tmp_path / "loops")
    for d in range(8):
        assert params[f"delta{d}_ps"] == pytest.approx(100 * d - 30, abs=1e-3)
        assert params[f"pa{d}_ps"] == pytest.approx(1007 + 40 * d, abs=1e-3)
        assert params[f"pb{d}_ps"] == pytest.approx(1000 + 60 * (7 - d), abs=1e-3)
    assert dk == cal.registers([params[f"pa{d}_ps"] * 1e-12 for d in range(8)],
                               [params[f"pb{d}_ps"] * 1e-12 for d in range(8)])


def test_cal_merge_swapped_folders_fail(tmp_path):
    direct, loops = split_cal(tmp_path)
    with pytest.raises(cal.CalError):
        modelrun.cal_parameters(loops, direct)


def test_cal_merge_missing_setting_fails(tmp_path):
    direct, loops = split_cal(tmp_path)
    (direct / "direct5.txt").unlink()
    with pytest.raises(cal.CalError, match="direct5"):
        modelrun.cal_parameters(direct, loops)


def test_cal_merge_garbled_setting_fails(tmp_path):
    direct, loops = split_cal(tmp_path)
    path = loops / "pb3.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace(".", ",", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(cal.CalError, match="pb3"):
        modelrun.cal_parameters(direct, loops)


def test_pump_run_missing_fails(tmp_path):
    with pytest.raises(pump.PumpError):
        modelrun.pump_parameters(tmp_path, 100.0)


def test_pump_run_garbled_fails(tmp_path):
    (tmp_path / pump.DATA).write_text("time v(vdda) v(a7)\n0 1.2 0\n1e-9 x 0\n")
    with pytest.raises(pump.PumpError):
        modelrun.pump_parameters(tmp_path, 100.0)


def test_flash_run_missing_fails(tmp_path):
    with pytest.raises(flash.FlashError):
        modelrun.flash_parameters(tmp_path, 100.0)


def test_flash_run_garbled_fails(tmp_path):
    lines = [f"os_{k} = 0.5" for k in range(1, 8)] + ["taps_v = 0.4 0.5 0.6 x 0.8 0.9 1.0"]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    with pytest.raises(flash.FlashError, match="garbled"):
        modelrun.flash_parameters(tmp_path, 100.0)


def test_deck_filters_keep_one_part():
    text = corerun.body(ROOT / "benches" / "cal.sp")
    direct = corerun.direct_deck(text)
    assert "let direct = 1" in direct and "let oscillator = 0" in direct
    loops = corerun.oscillator_deck(text)
    assert "let direct = 0" in loops and "let oscillator = 1" in loops
    with pytest.raises(cal.CalError):
        corerun.direct_deck(text.replace("let oscillator = 1", "let oscillator = 0"))


def ended(folder, code):
    folder.mkdir()
    (folder / "run.log").write_text("")
    return subprocess.Popen(["sh", "-c", f"exit {code}"])


def test_failed_block_run_fails_after_all_end(tmp_path):
    procs = {"cal_direct": ended(tmp_path / "cal_direct", 0),
             "pump": ended(tmp_path / "pump", 1),
             "flash": ended(tmp_path / "flash", 0)}
    with pytest.raises(ngspice.SimError, match="pump"):
        modelrun.wait_blocks(procs, tmp_path, "test")
    assert all(p.returncode is not None for p in procs.values())


def test_block_runs_all_good(tmp_path):
    procs = {"pump": ended(tmp_path / "pump", 0), "flash": ended(tmp_path / "flash", 0)}
    assert set(modelrun.wait_blocks(procs, tmp_path, "test")) == {"pump", "flash"}


# ---- the agree figures in the tdc bench

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None,
                                  reason="iverilog is not installed")


def tdc_folder(tmp_path):
    for run in ("m150", "zero", "p150"):
        (tmp_path / run).mkdir()
        shutil.copy(ROOT / CASES / f"tdc_{run}.txt", tmp_path / run / "gt_frames.txt")
    return tmp_path


def levels(tmp_path, low, mid, high):
    text = PARAMS.read_text().splitlines()
    values = {"level_low_mv": low, "level_mid_mv": mid, "level_high_mv": high}
    lines = [f"{ln.split()[0]} {values[ln.split()[0]]}" if ln.split()[0] in values else ln
             for ln in text]
    path = tmp_path / "levels.params"
    path.write_text("\n".join(lines) + "\n")
    return path, {f"level_{n}_mv": v for n, v in zip(("low", "mid", "high"), (low, mid, high))}


def parameters_from(monkeypatch, params, pumpp):
    monkeypatch.setattr(modelrun, "parameters",
                        lambda out, direct=None, oscillator=None: (params, [2500] * 7, pumpp))


@needs_icarus
def test_bench_agree_figures(tmp_path, monkeypatch, capsys):
    out = tdc_folder(tmp_path)
    params, pumpp = levels(tmp_path, -53.3651, 29.0786, 142.483)
    parameters_from(monkeypatch, params, pumpp)
    got = bench.agreement(out)
    assert list(got) == ["agree_m150_ps", "agree_0_ps", "agree_p150_ps"]
    assert got == agree.figures(out, params, tmp_path / "again")
    # model minus the transistor frame at -150 ps: the case's frame reads -144.00 ps
    measured, _dk = agree.transistor_ps(out / "m150" / "gt_frames.txt", 1)
    assert measured == pytest.approx(-144.00, abs=0.01)
    assert got["agree_m150_ps"] == pytest.approx(-13.40, abs=0.05)


@pytest.mark.parametrize("order", [(338, 131, 366), (-634, -119, -187), (10, 20, 20)])
@needs_icarus
def test_bench_refusal_leaves_agree_out(tmp_path, monkeypatch, capsys, order):
    out = tdc_folder(tmp_path)
    params, pumpp = levels(tmp_path, *order)
    parameters_from(monkeypatch, params, pumpp)
    assert bench.agreement(out) is None
    err = capsys.readouterr().err
    assert "refuses this corner's pump" in err and "left out" in err
    assert f"{order[0]:+d}, {order[1]:+d}, {order[2]:+d} mV" in err


@needs_icarus
def test_bench_other_model_failure_fails(tmp_path, monkeypatch):
    out = tdc_folder(tmp_path)
    params = tmp_path / "short.params"
    params.write_text("\n".join(ln for ln in PARAMS.read_text().splitlines()
                                if not ln.startswith("inj_mv")) + "\n")
    parameters_from(monkeypatch, params, {})
    with pytest.raises(agree.AgreeError) as caught:
        bench.agreement(out)
    assert not isinstance(caught.value, agree.Refused)


def test_bench_failed_block_run_fails(tmp_path, monkeypatch):
    # the core runs pass, the pump run fails: the bench raises before any figure
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "n.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(corerun, "calibrate", lambda *a: ([], [2500] * 7))
    monkeypatch.setattr(corerun, "core_runs", lambda *a: {"zero": "power_mw = 1.0\n"})
    monkeypatch.setattr(modelrun, "start_blocks", lambda *a: {
        "cal_direct": ended(tmp_path / "cal_direct", 0), "pump": ended(tmp_path / "pump", 1),
        "flash": ended(tmp_path / "flash", 0)})
    with pytest.raises(ngspice.SimError, match="pump"):
        bench.main()
