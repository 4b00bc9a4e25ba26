"""Kit paths, layer numbers and rule values, all read from the kit under $PDK_ROOT.

Layer numbers come from the kit's KLayout layer properties (sg13g2.lyp), looked up by the
kit's own layer names (Activ, GatPoly, Cont, Metal1, ...). Rule values come from the kit's
DRC tech JSON (sg13g2_tech_default.json), looked up by the rule names of the kit's design
rules (Gat.a, Cnt.b, M1.c1, ...). No layer or rule number is typed into a generator.
"""
import json
import os
import re
from pathlib import Path

KITS = ("ihp-sg13g2",)


class KitError(Exception):
    """The kit, one of its files, a layer name or a rule is missing or unreadable."""


class Kit:
    def __init__(self, name="ihp-sg13g2", root=None):
        if name not in KITS:
            raise KitError(f"unknown kit '{name}': ifdyn supports {', '.join(KITS)}")
        root = root if root is not None else os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2")
        self.name = name
        self.root = Path(root) / name
        if not self.root.is_dir():
            raise KitError(f"kit folder missing: {self.root}")
        tech = self.root / "libs.tech" / "klayout" / "tech"
        ref = self.root / "libs.ref" / "sg13g2_stdcell"
        self.paths = {
            "lyp": tech / "sg13g2.lyp",
            "rules": tech / "drc" / "rule_decks" / "sg13g2_tech_default.json",
            "run_drc": tech / "drc" / "run_drc.py",
            "run_lvs": tech / "lvs" / "run_lvs.py",
            "stdcell_gds": ref / "gds" / "sg13g2_stdcell.gds",
            "stdcell_lef": ref / "lef" / "sg13g2_stdcell.lef",
            "tech_lef": ref / "lef" / "sg13g2_tech.lef",
            "stdcell_cdl": ref / "cdl" / "sg13g2_stdcell.cdl",
            "stdcell_spice": ref / "spice" / "sg13g2_stdcell.spice",
        }
        self._layers = None
        self._rules = None

    def path(self, key):
        p = self.paths[key]
        if not p.is_file():
            raise KitError(f"kit file missing: {p}")
        return p

    # Layers -------------------------------------------------------------------------
    def _read_layers(self):
        text = self.path("lyp").read_text(errors="replace")
        layers = {}
        for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
            n = re.search(r"<name>\s*(\S+?)\s*</name>", block)
            s = re.search(r"<source>\s*(\d+)/(\d+)", block)
            if n and s:
                layers[n.group(1)] = (int(s.group(1)), int(s.group(2)))
        if not layers:
            raise KitError(f"no layer name with a source in {self.paths['lyp']}: file garbled")
        return layers

    def layer(self, name, purpose="drawing"):
        """(layer, datatype) of the kit's NAME.PURPOSE, e.g. layer('Metal1', 'pin')."""
        if self._layers is None:
            self._layers = self._read_layers()
        key = f"{name}.{purpose}"
        if key not in self._layers:
            raise KitError(f"layer {key} missing from the kit's layer map {self.paths['lyp']}")
        return self._layers[key]

    # Rules --------------------------------------------------------------------------
    def _read_rules(self):
        try:
            data = json.loads(self.path("rules").read_text())
            rules = data["drc_rules"]
        except (json.JSONDecodeError, KeyError, TypeError) as e:
            raise KitError(f"kit rule file {self.paths['rules']} garbled: {e}") from e
        if not isinstance(rules, dict):
            raise KitError(f"kit rule file {self.paths['rules']} garbled: drc_rules is no table")
        return rules

    def rule(self, name):
        """Rule value in um by the kit's rule name, e.g. rule('Gat.a') -> 0.13."""
        if self._rules is None:
            self._rules = self._read_rules()
        key = name.replace(".", "_")
        if key not in self._rules:
            raise KitError(f"rule {name} missing from the kit's tech JSON {self.paths['rules']}")
        v = self._rules[key]
        if not isinstance(v, (int, float)) or isinstance(v, bool):
            raise KitError(f"rule {name} in {self.paths['rules']} is not a number: {v!r}")
        return float(v)

    def nm(self, name):
        """Rule value in nm (the layout's database unit), rounded to the nm."""
        return int(round(self.rule(name) * 1000))

    def pitch_nm(self, layer):
        """Routing pitch of a metal layer in the kit's technology LEF, in nm."""
        text = self.path("tech_lef").read_text(errors="replace")
        block = re.search(rf"^LAYER\s+{re.escape(layer)}\s*$(.*?)^END\s+{re.escape(layer)}\s*$", text, re.M | re.S)
        if not block:
            raise KitError(f"layer {layer} missing from the kit's technology LEF {self.paths['tech_lef']}")
        pitch = re.search(r"^\s*PITCH\s+([\d.]+)(?:\s+[\d.]+)?\s*;", block.group(1), re.M)
        if not pitch:
            raise KitError(f"layer {layer} has no PITCH in {self.paths['tech_lef']}")
        return int(round(float(pitch.group(1)) * 1000))

    @property
    def grid_nm(self):
        return self.nm("grid")
