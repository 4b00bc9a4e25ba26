"""Bad input to the characteriser, the energy study and the build: each is refused with one line and
nothing is written."""
import os
import subprocess
import sys

import pytest

from conftest import ROOT
from ifdyn import extracted, netlist
from ifdyn.circuits import by_name

CELL = "ifdyn_sfld_or8_1"
CCD = "ifdyn_ccd_or16_1"


def run(module, args, cwd, env=None, python=sys.executable):
    env = dict(os.environ if env is None else env, PYTHONPATH=str(ROOT))
    return subprocess.run([python, "-m", module, *args], capture_output=True, text=True, cwd=cwd, env=env,
                          timeout=120)


def refused(done, needle, folder, before):
    lines = done.stderr.strip().splitlines()
    assert done.returncode != 0 and len(lines) == 1, done.stderr
    assert needle in lines[0], lines[0]
    assert sorted(p.name for p in folder.rglob("*")) == before


def cut_size(text, device):
    """The netlist with one device line cut before its w and l (ngspice would take the model's own)."""
    out = []
    for line in text.splitlines():
        if line.startswith(f"X{device} "):
            line = line[:line.index(" w=")]
        out.append(line)
    return "\n".join(out) + "\n"


def drop(text, device):
    return "\n".join(line for line in text.splitlines() if not line.startswith(f"X{device} ")) + "\n"


# NETLIST CHECK

def test_intact_schematic_netlist_passes(tmp_path):
    path = tmp_path / f"{CELL}.spice"
    path.write_text(netlist.spice(by_name(CELL)))
    extracted.check_cell(path, CELL)


def test_continued_device_line_is_read_whole(tmp_path):
    text = netlist.spice(by_name(CELL)).replace(" w=", "\n+ w=")
    path = tmp_path / f"{CELL}.spice"
    path.write_text(text)
    extracted.check_cell(path, CELL)


@pytest.mark.parametrize("edit,needle", [
    (lambda t: cut_size(t, "INVP"), ":13: XINVP has no w= or l="),
    (lambda t: t.replace(" l=130n", "", 1), ":3: XLEG0 has no l="),
    (lambda t: drop(t, "LEG3"), "holds 11 devices, its schematic 12"),
    (lambda t: t.replace("XKEEP ", "XKEEP2 N Y VDD VDD sg13_lv_pmos w=300n l=130n\nXKEEP "), "holds 13 devices"),
    (lambda t: t.replace("sg13_lv_nmos", "nosuch_nmos", 1), "is not a sg13_lv_nmos or sg13_lv_pmos device"),
    (lambda t: t.replace(f".subckt {CELL}", ".subckt other"), f"no subcircuit {CELL}"),
])
def test_garbled_netlist_is_refused_with_its_line(tmp_path, edit, needle):
    path = tmp_path / f"{CELL}.spice"
    path.write_text(edit(netlist.spice(by_name(CELL))))
    with pytest.raises(extracted.NetlistError, match=needle.replace("(", r"\(")):
        extracted.check_cell(path, CELL)


def test_kit_cell_counted_from_the_kit_spice(kit):
    assert extracted.schematic_count("sg13g2_inv_1", kit) == 2
    assert extracted.schematic_count("sg13g2_nor4_1", kit) == 8


# CHARACTERISER

def char_args(tmp_path, cells):
    return ["--corner", "tt", "--extracted", str(tmp_path / "extracted"), "--lef", str(ROOT / "lef"),
            "--work", str(tmp_path / "work"), "--out", str(tmp_path / "out.lib"), *cells]


def extracted_dir(tmp_path, cell, text):
    folder = tmp_path / "extracted"
    folder.mkdir()
    (folder / f"{cell}.spice").write_text(text)
    return sorted(p.name for p in tmp_path.rglob("*"))


@pytest.mark.parametrize("edit,needle", [
    (lambda t: cut_size(t, "INVP"), "XINVP has no w= or l="),
    (lambda t: drop(t, "LEG3"), "holds 11 devices, its schematic 12"),
])
def test_char_refuses_a_garbled_netlist(tmp_path, edit, needle):
    before = extracted_dir(tmp_path, CELL, edit(netlist.spice(by_name(CELL))))
    refused(run("ifdyn.char", char_args(tmp_path, [CELL]), tmp_path), needle, tmp_path, before)


def test_char_refuses_an_unknown_cell(tmp_path):
    before = extracted_dir(tmp_path, CELL, netlist.spice(by_name(CELL)))
    refused(run("ifdyn.char", char_args(tmp_path, [CELL, "ifdyn_nand_or8_1"]), tmp_path),
            "not an ifdyn wide-OR cell name: ifdyn_nand_or8_1", tmp_path, before)


def test_char_without_pdk_root(tmp_path):
    before = extracted_dir(tmp_path, CELL, netlist.spice(by_name(CELL)))
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    refused(run("ifdyn.char", char_args(tmp_path, [CELL]), tmp_path, env), "PDK_ROOT is not set", tmp_path, before)


# ENERGY STUDY

def energy_args(tmp_path):
    return ["--extracted", str(tmp_path / "extracted"), "--work", str(tmp_path / "work"),
            "--out", str(tmp_path / "out.md"), "--liberty", str(ROOT / "lib" / "ifdyn_tt.lib")]


def test_energy_refuses_a_garbled_netlist(tmp_path):
    before = extracted_dir(tmp_path, CCD, cut_size(netlist.spice(by_name(CCD)), "INVP"))
    refused(run("ifdyn.studies.energy", energy_args(tmp_path), tmp_path), "XINVP has no w= or l=", tmp_path, before)


def test_energy_without_pdk_root(tmp_path):
    before = extracted_dir(tmp_path, CCD, netlist.spice(by_name(CCD)))
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    refused(run("ifdyn.studies.energy", energy_args(tmp_path), tmp_path, env), "PDK_ROOT is not set", tmp_path,
            before)


# BUILD

def test_make_with_a_python_without_klayout(tmp_path):
    # A bare venv of the running interpreter sees none of its packages, klayout among them.
    bare = tmp_path / "bare"
    subprocess.run([sys.executable, "-m", "venv", "--without-pip", str(bare)], check=True, timeout=120)
    python = bare / "bin" / "python"
    assert subprocess.run([python, "-c", "import klayout"], capture_output=True).returncode != 0
    done = subprocess.run(["make", "--no-print-directory", "gds", f"PY={python}"], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)
    errors = [line for line in done.stderr.splitlines() if not line.startswith("make")]
    assert done.returncode != 0 and len(errors) == 1, done.stderr
    assert "has no klayout module" in errors[0]
