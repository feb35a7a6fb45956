"""Tests of gtmeas.corerun.core_runs that stop before any simulation starts."""

from pathlib import Path

import pytest

from gtmeas import corerun, ngspice

DK = [2400, 2450, 2500, 2550, 2600, 2650, 2700]
FIELDS = {"SKEW": "0", "STOP": "10n", "PD": "0", "PFROM": "1n"}


def tree(tmp_path: Path, template: str, logic: str = "gt_conv_cosim_hold4.vvp") -> Path:
    """A project root with a deck template and one logic build."""
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "tdc_core.sp").write_text("* title\n" + template)
    (tmp_path / "build" / "cosim").mkdir(parents=True)
    (tmp_path / "build" / "cosim" / logic).write_text("")
    return tmp_path


def runs(root: Path, logic: str, fields: dict[str, str] = FIELDS) -> None:
    corerun.core_runs(root, root / "out", root / "h.spice", root / "n.spice", DK,
                      {"zero": dict(fields)}, logic)


def test_missing_logic_build_fails(tmp_path):
    # the hold-4 build is there, the product's is not: asking for it must fail
    root = tree(tmp_path, ".tran 100p @STOP@\n")
    with pytest.raises(ngspice.SimError, match="gt_conv_cosim.vvp is not built"):
        runs(root, "gt_conv_cosim.vvp")


def test_unfilled_field_fails(tmp_path):
    root = tree(tmp_path, ".tran 100p @STOP@ @RELTOL@\n")
    with pytest.raises(ngspice.SimError, match="left unfilled"):
        runs(root, "gt_conv_cosim_hold4.vvp")
    assert not (root / "out" / "zero" / "run.sp").exists()


def test_missing_field_value_fails(tmp_path):
    root = tree(tmp_path, ".tran 100p @STOP@\nvpd pds 0 @PD@\n")
    fields = {k: v for k, v in FIELDS.items() if k != "PD"}
    with pytest.raises(ngspice.SimError, match="left unfilled"):
        runs(root, "gt_conv_cosim_hold4.vvp", fields)
