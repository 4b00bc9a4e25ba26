"""OpenROAD's pin access at every placement phase: the LEF as first landed, whose CLK pin is boxed in
between two Metal1 strips, must fail; bad inputs must fail. The library cells run in `make pinaccess`."""
import pytest

from ifdyn.pinaccess import PinAccessError, TRACK_PITCH_NM, GRID_NM, macro, placements, run
from conftest import ROOT

BOXED = ROOT / "tests" / "cases" / "pinaccess" / "ifdyn_sfld_or8_1_a755b9a.lef"


def test_placements_cover_every_phase_in_both_orientations():
    places = placements(7200)
    for orient in ("R0", "MX"):
        phases = sorted(x % TRACK_PITCH_NM for x, _, o in places if o == orient)
        assert phases == list(range(0, TRACK_PITCH_NM, GRID_NM))
    xs = sorted(x for x, y, o in places if o == "R0")
    assert all(b - a >= 7200 for a, b in zip(xs, xs[1:]))


def test_macro_reads_signal_pins():
    name, width, pins = macro(BOXED.read_text())
    assert (name, width) == ("ifdyn_sfld_or8_1", 7200)
    assert pins == ["CLK", "A0", "A1", "A2", "A3", "A4", "A5", "A6", "A7", "Y"]


@pytest.mark.parametrize("text", ["", "MACRO a\nMACRO b\n", "MACRO a\n  SIZE 1 BY 3.78 ;\nEND a\n"])
def test_garbled_lef_fails(text):
    with pytest.raises(PinAccessError):
        macro(text)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(PinAccessError, match="no LEF"):
        run(tmp_path / "none.lef", tmp_path / "run")


def test_boxed_clk_pin_has_no_access_point(tmp_path):
    r = run(BOXED, tmp_path / "run")
    assert r["no_access"] > 0
    assert r["messages"] and all("/CLK " in m for m in r["messages"])


def test_missing_platform_fails(tmp_path, monkeypatch):
    import ifdyn.pinaccess as pinaccess
    monkeypatch.setattr(pinaccess, "PLATFORM", tmp_path / "noplatform")
    with pytest.raises(PinAccessError, match="platform file missing"):
        run(BOXED, tmp_path / "run")
