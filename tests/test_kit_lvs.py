"""The kit's LVS against the CDL view matches, against the X-style SPICE view it does not (F3); the
outcome is read from the log, never from the exit status."""
import pytest

from ifdyn.kitlvs import LvsError, outcome, run
from conftest import ROOT


def test_outcome_reader():
    assert outcome("INFO : Congratulations! Netlists match.") == "match"
    assert outcome("ERROR : Netlists don't match") == "mismatch"
    for bad in ("", "Netlists match. Netlists don't match", "Netlist"):
        with pytest.raises(LvsError):
            outcome(bad)


def test_missing_log(tmp_path, kit):
    with pytest.raises(LvsError):
        run(kit, tmp_path / "none.gds", tmp_path / "none.cdl", "none", tmp_path / "run")


@pytest.mark.parametrize("cell", ["ifdyn_sfld_or8_1", "ifdyn_dfd_or8_1", "ifdyn_dpd_or16_1", "ifdyn_ccd_or16_1"])
def test_cdl_matches_spice_does_not(tmp_path, kit, cell):
    from ifdyn.build import build
    build([cell], ["gds"], tmp_path)
    gds = tmp_path / "gds" / f"{cell}.gds"
    assert run(kit, gds, ROOT / "cells" / f"{cell}.cdl", cell, tmp_path / "cdl") == "match"
    assert run(kit, gds, ROOT / "cells" / f"{cell}.spice", cell, tmp_path / "spice") == "mismatch"
