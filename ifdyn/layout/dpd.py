"""Diode-partitioned foot: each partition draws as a diode-footed strip of its own, and FEEDBACK sits at
the end of its partition, gated from a poly line that carries Y along the top of the cell.

Strip, left to right, a partition after another: mirror fingers between alternating N and VSS columns,
VSS | DIODEp | Fp, the partition's legs, Fp | FEEDBACKp | VSS. The closing VSS column opens the next
partition's mirror. Each foot bus Fp runs under its own legs only.

Y reaches the feedback gates over poly, which keeps Metal1 across the legs to the N and foot buses and
the input landings. The line runs above every gate end of the output stage by Gat.b and below the NWell
tap by Gat.d, and the keeper's gate, which is Y, rises to meet it."""
from .domino import Col, DominoLayout


class DpdLayout(DominoLayout):
    def partitions(self):
        """(foot net, legs, diode, mirrors, feedback) of each partition, in the circuit's order."""
        c = self.c
        feet = []
        for leg in c.role("leg"):
            if leg.s not in feet:
                feet.append(leg.s)
        out = []
        for foot in feet:
            out.append((foot, [d for d in c.role("leg") if d.s == foot],
                        next(d for d in c.role("diode") if d.d == foot),
                        [d for d in c.role("mirror") if d.g == foot],
                        next(d for d in c.role("feedback") if d.d == foot)))
        return out

    def strip_columns(self, x, h):
        strip = [Col("c", x, net="VSS")]
        for foot, legs, diode, mirrors, feedback in self.partitions():
            if len(mirrors) % 2 or len(legs) % 2:
                raise ValueError(f"{self.c.name}: partition {foot} needs an even number of mirror fingers and legs")
            x = self.alternate(strip, x, h, mirrors, "VSS", "N")
            x += self.diode_standoff()
            strip.append(Col("g", x, dev=diode))
            x += self.notch(diode, legs[0].w, h)
            strip.append(Col("c", x, net=foot))
            x = self.alternate(strip, x, h, legs, foot, "N")
            x += self.notch(feedback, legs[-1].w, h)
            strip.append(Col("g", x, dev=feedback))
            x += self.notch(feedback, max(m.w for m in mirrors), h)
            strip.append(Col("c", x, net="VSS"))
        return strip, x

    def strip_gate(self, col, y):
        if col.dev.role != "feedback":     # drawn with the Y line
            super().strip_gate(col, y)

    def draw_foot(self, strip, o, y):
        gates = {col.dev.name: col for col in strip if col.kind == "g"}
        for foot, legs, diode, mirrors, feedback in self.partitions():
            last = max(col.x for col in strip if col.kind == "c" and col.net == foot)
            self.foot_bus(gates[mirrors[0].name], gates[diode.name], last, foot, y)

    def finish(self, strip, o, y):
        r, t = self.r, self.t
        line0 = self.stage_poly_top + r.Gat_b
        line1 = line0 + r.Gat_a
        if line1 > t.ntap_y0 - r.Gat_d:
            raise ValueError(f"{self.c.name}: no room for the Y line between the output stage and the NWell tap")
        feedback = [col for col in strip if col.kind == "g" and col.dev.role == "feedback"]
        for col in feedback:
            d = col.dev
            self.box("GatPoly.drawing", col.x - d.l // 2, y["nb"] - r.Gat_c, col.x + d.l // 2, line1)
        keep = self.c.role("keeper")[0]
        self.box("GatPoly.drawing", o["g3"] - keep.l // 2, y["pb"], o["g3"] + keep.l // 2, line1)
        first = feedback[0]
        self.box("GatPoly.drawing", first.x - first.dev.l // 2, line0, o["g3"] + keep.l // 2, line1)
