"""One circuit description a cell: the devices, the ports and the function, from which every view is written."""
from dataclasses import dataclass, field


@dataclass(frozen=True)
class Device:
    name: str        # instance name without the SPICE prefix, e.g. "PRE"
    kind: str        # "nmos" or "pmos"
    d: str
    g: str
    s: str
    w: int           # nm
    l: int           # nm
    role: str        # precharge, keeper, leg, inv, diode, mirror, feedback, and in the CCD evaluation,
                     # cut, predischarge, clock

    @property
    def bulk(self):
        return "VSS" if self.kind == "nmos" else "VDD"

    @property
    def model(self):
        return {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}[self.kind]


@dataclass
class Circuit:
    name: str
    family: str      # sfld, dfd, dpd, ccd
    fanin: int
    inputs: list     # data input pins, in order
    devices: list
    foot: str        # net under the legs: "VSS" (footless), "F" (diode-footed), "F0" (first DPD partition)
    ports: list = field(default_factory=list)
    dynamic: tuple = ("N",)

    def __post_init__(self):
        if not self.ports:
            self.ports = ["CLK", *self.inputs, "Y", "VDD", "VSS"]
        names = [d.name for d in self.devices]
        if len(set(names)) != len(names):
            raise ValueError(f"{self.name}: device names repeat")

    def device(self, name):
        return next(d for d in self.devices if d.name == name)

    def role(self, role):
        return [d for d in self.devices if d.role == role]

    @staticmethod
    def active_low(pin):
        """PMOS-gated input: high in precharge, falling to assert."""
        return pin.endswith("_N")

    @property
    def verilog_expr(self):
        return "CLK & (" + " | ".join(f"~{p}" if self.active_low(p) else p for p in self.inputs) + ")"

    def liberty_function(self):
        return "CLK & (" + " | ".join(f"!{p}" if self.active_low(p) else p for p in self.inputs) + ")"


def cell_name(family, fanin, drive=1):
    return f"ifdyn_{family}_or{fanin}_{drive}"


FANINS = (4, 8, 16)
