"""Layout of the current-comparison OR (ifdyn.circuits.ccd, the N-gated cut) on the row template.

Three blocks, left to right:
  clock and evaluation: PMOS  CLKB | CKP | VDD | EVAL | X   NMOS  CLKB | CKN | VSS | DIS | A
      CKP and CKN share one poly line (CLK), EVAL and DIS another (CLKB). CLKB's column joins both drains,
      and a Metal1 track on level C1 runs from it to a pad on the EVAL/DIS line. The CLK pin is a pad on
      the CKP/CKN line on level L1.
  legs: PMOS  X | LEG0 | A | LEG1 | X | ... | LEG15 | X, in the NWell band. The X columns rise to the X bus
      under the VDD rail, the A columns drop to the A bus on L1, and each gate drops to its pad, on which
      its input pin is a horizontal landing, alternate legs one level lower. Nothing else lies in the
      legs' width.
  second stage: PMOS  VDD | PRE | N | KEEPA | KEEPY | VDD | INVP | Y
                NMOS  VSS | CUTN0 | DIODE0 | A | DIODE1 | CUTN1 | VSS | MIRROR | N,  VSS | INVN | Y
      KEEPA and MIRROR share a poly line (A), INVP and INVN another (N). The diode gates are bridged over
      their shared drain with a contact on it. A arrives from the A bus down a drop on the legs' right and
      runs on level C1 to the diode drain and the A line. N runs on L1 from PRE's drain to the INVP/INVN
      line, and on L2 from that line to the cut gates and the mirror's drain. Y runs on C1 from KEEPY's
      pad to the output column, which is the Y pin.

PRE's gate gets CLK over a poly line above the PMOS band that starts at the CKP/CKN line. It runs Gat.b
above the highest gate end under it (CKP, EVAL, the legs, PRE); INVP, the widest PMOS, lies beyond PRE. The levels L1, L2 and C1
lie between the NMOS and PMOS bands, one Metal1 width and M1.b apart. A contact on a track has Metal1
beyond it by M1.c1 along the track and none across it; a pad at a track's end therefore sits off its
poly line, away from the column beside it.

Every coordinate is in nm and follows from the kit's rule values and the row template; no rule number is
typed here.
"""
from dataclasses import dataclass

from .domino import Built, DominoLayout, _snap


@dataclass
class _C:
    kind: str            # "c" contact column, "g" gate; two gates in a row share an uncontacted diffusion
    x: int
    net: str = ""
    dev: object = None


class CcdLayout(DominoLayout):
    def _devices(self):
        c = self.c
        need = ["CKP", "CKN", "EVAL", "DIS", "DIODE0", "DIODE1", "CUTN0", "CUTN1", "MIRROR0", "PRE", "KEEPY",
                "KEEPA", "INVP", "INVN"]
        names = {d.name for d in c.devices}
        missing = [n for n in need if n not in names]
        extra = sorted(names - set(need) - {d.name for d in c.role("leg")})
        if missing or extra:
            raise ValueError(f"{c.name}: the CCD layout draws the N-gated cut with two diode fingers and one "
                             f"mirror finger; missing {missing}, not drawn {extra}")
        if len(c.role("leg")) % 2:
            raise ValueError(f"{c.name}: odd fan-in leaves A at the legs' end")
        # A cut and its diode share an uncontacted diffusion as tall as the narrower, which would notch
        # the wider one's channel.
        for k in range(2):
            diode, cut = c.device(f"DIODE{k}"), c.device(f"CUTN{k}")
            if diode.w != cut.w:
                raise ValueError(f"{c.name}: CUTN{k} ({cut.w} nm) and DIODE{k} ({diode.w} nm) must be equally "
                                 "wide")
        return {n: c.device(n) for n in need}

    # Geometry helpers ----------------------------------------------------------------------------
    def _strip(self, cols, y0):
        """One diffusion strip. A contact region is as tall as the taller of its gates (and one contact);
        two gates in a row share a diffusion as tall as the narrower. Returns each contact region's top."""
        r = self.r
        ext = r.Cnt_a // 2 + r.Cnt_c
        tops = {}
        for i, col in enumerate(cols):
            if col.kind == "g":
                d = col.dev
                self.box("Activ.drawing", col.x - d.l // 2, y0, col.x + d.l // 2, y0 + d.w)
                nxt = cols[i + 1] if i + 1 < len(cols) else None
                if nxt is not None and nxt.kind == "g":
                    w = min(d.w, nxt.dev.w)
                    self.box("Activ.drawing", col.x + d.l // 2, y0, nxt.x - nxt.dev.l // 2, y0 + w)
                continue
            ws = [r.Cnt_a + 2 * r.Cnt_c]
            for j in (i - 1, i + 1):
                if 0 <= j < len(cols):
                    g = cols[j]
                    lo, hi = sorted((col.x, g.x + (g.dev.l // 2 if j < i else -g.dev.l // 2)))
                    self.box("Activ.drawing", lo, y0, hi, y0 + g.dev.w)
                    ws.append(g.dev.w)
            self.box("Activ.drawing", col.x - ext, y0, col.x + ext, y0 + max(ws))
            tops[col.x] = y0 + max(ws)
        return tops

    def _cg(self, region_w, gate):
        """Contact column to gate, centre to centre: h, or the notch distance when the contact region is
        taller than the gate."""
        r = self.r
        h = _snap(r.Cnt_a // 2 + r.Cnt_f + gate.l // 2, r.grid)
        if gate.w >= region_w:
            return h
        return max(h, _snap(r.Cnt_a // 2 + r.Cnt_c + r.Gat_d + gate.l // 2, r.grid))

    def _gg(self, a, b):
        """Two gates sharing an uncontacted diffusion, centre to centre."""
        return _snap(a.l // 2 + self.r.Gat_b + b.l // 2, self.r.grid)

    def _region(self, *gates):
        return max([self.r.Cnt_a + 2 * self.r.Cnt_c] + [g.w for g in gates])

    def pad(self, x_line, l, x_pad, cy0):
        """A poly contact at (x_pad, cy0) on the poly line at x_line (gate length l), joined to the line by
        a poly bar when the pad does not reach it."""
        r = self.r
        pc = r.Cnt_a // 2 + r.Cnt_d
        self.box("GatPoly.drawing", x_pad - pc, cy0 - r.Cnt_d, x_pad + pc, cy0 + r.Cnt_a + r.Cnt_d)
        if x_pad - pc > x_line - l // 2:
            self.box("GatPoly.drawing", x_line - l // 2, cy0 - r.Cnt_d, x_pad, cy0 + r.Cnt_a + r.Cnt_d)
        elif x_pad + pc < x_line + l // 2:
            self.box("GatPoly.drawing", x_pad, cy0 - r.Cnt_d, x_line + l // 2, cy0 + r.Cnt_a + r.Cnt_d)
        self.cont(x_pad, cy0)

    def line(self, x, l, y0, y1):
        self.box("GatPoly.drawing", x - l // 2, y0, x + l // 2, y1)

    # Floor plan ----------------------------------------------------------------------------------
    def build(self):
        r, t, c = self.r, self.t, self.c
        D = self._devices()
        legs = c.role("leg")
        H = t.height
        hw = r.M1_a // 2
        pc = r.Cnt_a // 2 + r.Cnt_d
        h = _snap(r.Cnt_a // 2 + r.Cnt_f + r.Gat_a // 2, r.grid)     # contact to a minimum gate
        step = r.M1_a + r.M1_b                                         # one track level to the next
        end = r.Cnt_a // 2 + r.M1_c1                                   # contact centre to its track's end
        brk = 2 * (r.Cnt_a // 2 + r.Cnt_c) + r.Act_b                   # contact columns of two strips

        # Y: the bands and the track levels between them (bottoms).
        y = {}
        # NMOS band: a non-VSS contact's Metal1 clears the rail, and each NMOS gate the tap's pSD (pSD.j).
        y["nb"] = _snap(max(t.rail_w // 2 + r.M1_e + r.M1_c1 - r.Cnt_c, t.psd_tap_y1 + self.kit.nm("pSD.j")), r.grid)
        # PMOS band: where the footless cells' starts (DominoLayout.plan_y), so every cell's PMOS row sits at
        # one height; the levels below it must then clear the NMOS band (checked below).
        y["pb"] = super().plan_y()["pb"]
        y["L1"] = y["pb"] + r.Cnt_c - r.M1_c1 - r.M1_b - r.M1_a       # under the PMOS contacts' Metal1
        y["L2"] = y["L1"] - step
        y["C1"] = y["L2"] - step
        y["pin_top"] = H - t.rail_w // 2 - r.M1_b
        y["xbus_top"] = H - t.rail_w // 2 - r.M1_e          # along the VDD rail: the wide-metal space
        y["xbus"] = y["xbus_top"] - r.M1_a
        pmax = max(d.w for d in c.devices if d.kind == "pmos")
        if y["pb"] < t.nwell_y0 + r.NW_c or y["pb"] + pmax > min(t.ntap_y0 - r.Act_b, t.psd_p_y1 - r.pSD_c):
            raise ValueError(f"{c.name}: the PMOS band does not fit the NWell")
        nmax = max(d.w for d in c.devices if d.kind == "nmos")
        # A cut gate's or the mirror's pad on C1 must clear the NMOS band's diffusion.
        if y["nb"] + nmax + r.Gat_d > y["C1"] - r.Cnt_d:
            raise ValueError(f"{c.name}: NMOS {nmax} nm reaches the track level C1")
        # The CLK line over the first stage and the legs: every gate end under it by Gat.b.
        under = [D["CKP"], D["EVAL"], D["PRE"], *legs]
        y["clk0"] = y["pb"] + max(d.w for d in under) + r.Gat_c + r.Gat_b
        y["clk1"] = y["clk0"] + r.Gat_a
        if y["clk1"] > t.ntap_y0 - r.Gat_d:
            raise ValueError(f"{c.name}: no room for the CLK line under the NWell tap")

        # The CLK pin: a pad on the CKP/CKN line on L1, up to a Metal1 space under the VDD column's contact,
        # wide enough for M1.d and for a Via1's Metal1 (V1.a, V1.c).
        y["clk_c"] = y["pb"] - r.Cnt_e - r.Cnt_a
        y["clk_pin0"] = y["clk_c"] - r.M1_c1
        y["clk_pin1"] = y["pb"] + max(D["CKP"].w, D["EVAL"].w) - r.Cnt_c - r.Cnt_a - r.M1_c1 - r.M1_b
        via_m1 = r.V1_a + 2 * r.V1_c
        area = self.kit.rule("M1.d") * 1e6
        hp = max(via_m1 // 2, r.M1_a // 2, _snap(int(area / (y["clk_pin1"] - y["clk_pin0"])) // 2 + 1, r.grid))

        # X: the clock and evaluation block. A PMOS contact column at the cell's edge keeps pSD.c inside
        # the template's pSD.
        ext = r.Cnt_a // 2 + r.Cnt_c
        edge = max(r.Act_b // 2, r.pSD_c - t.psd_ext) + ext

        def cg(gate, *others):
            """Contact column to gate, where the column's diffusion also serves the other gates."""
            return self._cg(self._region(gate, *others), gate)

        x = {}
        x["cB"] = _snap(edge, r.grid)
        x["gCK"] = x["cB"] + max(cg(D["CKP"]), cg(D["CKN"]), hw + r.M1_b + hp)  # the CLK pin's room by CLKB
        x["cV1"] = x["gCK"] + max(cg(D["CKP"], D["EVAL"]), cg(D["CKN"], D["DIS"]))
        e_off = self._end_offset(D["EVAL"])
        x["gE"] = max(x["cV1"] + max(cg(D["EVAL"], D["CKP"]), cg(D["DIS"], D["CKN"])),
                      x["gCK"] + D["CKP"].l // 2 + r.Gat_b + pc + e_off)
        x["cA1"] = x["gE"] + cg(D["DIS"])
        # Legs: the first input landing a Metal1 space from cA1's riser.
        pin_room = _snap(r.landing // 2 + r.M1_b + hw, r.grid)
        first = cg(legs[0], D["EVAL"])
        x["cX0"] = max(x["gE"] + cg(D["EVAL"], legs[0]), x["cA1"] + pin_room - first)
        pcols = [_C("c", x["cB"], "CLKB"), _C("g", x["gCK"], dev=D["CKP"]), _C("c", x["cV1"], "VDD"),
                 _C("g", x["gE"], dev=D["EVAL"]), _C("c", x["cX0"], "X")]
        xx = x["cX0"] + first
        for i, leg in enumerate(legs):
            pcols.append(_C("g", xx, dev=leg))
            after = legs[i + 1:i + 2]
            xx += cg(leg, *after)
            pcols.append(_C("c", xx, "A" if i % 2 == 0 else "X"))
            if after:
                xx += cg(after[0], leg)
        x["cXn"] = pcols[-1].x
        ncols1 = [_C("c", x["cB"], "CLKB"), _C("g", x["gCK"], dev=D["CKN"]), _C("c", x["cV1"], "VSS"),
                  _C("g", x["gE"], dev=D["DIS"]), _C("c", x["cA1"], "A")]
        # Second stage: the A drop keeps the same room from the last pin, the first cut gate's pad (off its
        # line, towards the drop) a Metal1 space from the drop.
        last_pin = pcols[-2].x
        x["drop"] = last_pin + pin_room
        cut_pad_off = self._pad_offset(D["CUTN0"], D["DIODE0"])
        x["gC0"] = x["drop"] + hw + r.M1_b + end + cut_pad_off
        x["cSa"] = x["gC0"] - cg(D["CUTN0"])
        x["gD0"] = x["gC0"] + self._gg(D["CUTN0"], D["DIODE0"])
        x["cA2"] = x["gD0"] + cg(D["DIODE0"], D["DIODE1"])
        x["gD1"] = x["cA2"] + cg(D["DIODE1"], D["DIODE0"])
        x["gC1"] = x["gD1"] + self._gg(D["DIODE1"], D["CUTN1"])
        # The mirror's pad on C1 sits left of its line; the cut gate's pad on L2 right of its own: their
        # polys a Gat.b apart (adjacent levels overlap in x otherwise).
        m_off = self._end_offset(D["MIRROR0"])
        cut_cg, mirror_cg = cg(D["CUTN1"], D["MIRROR0"]), cg(D["MIRROR0"], D["CUTN1"])
        x["gM"] = max(x["gC1"] + cut_cg + mirror_cg, x["gC1"] + cut_pad_off + pc + r.Gat_b + pc + m_off)
        x["cSb"] = min(max((x["gC1"] + x["gM"]) // 2 // r.grid * r.grid, x["gC1"] + cut_cg), x["gM"] - mirror_cg)
        # The mirror's drain rises to L2 past the mirror pad's track end on C1.
        x["cNm"] = max(x["gM"] + cg(D["MIRROR0"]), x["gM"] - m_off + end + r.M1_b + hw)
        # PMOS of the second stage, KEEPA on the mirror's line.
        x["gKA"] = x["gM"]
        x["cN"] = x["gKA"] - cg(D["KEEPA"], D["PRE"])
        x["gP"] = x["cN"] - cg(D["PRE"], D["KEEPA"])
        x["cV2"] = x["gP"] - cg(D["PRE"])
        if x["cV2"] - x["cXn"] < brk:
            raise ValueError(f"{c.name}: the second stage's PMOS reaches the legs")
        x["gKY"] = x["gKA"] + self._gg(D["KEEPA"], D["KEEPY"])
        x["cV3"] = x["gKY"] + cg(D["KEEPY"], D["INVP"])
        # KEEPY's pad on C1: right of the mirror's drain by a Metal1 space.
        x["pKY"] = x["cNm"] + hw + r.M1_b + end
        # INVP/INVN: its pads on L1 and L2 sit left of the line; they clear KEEPY's pad (poly, adjacent
        # level) by Gat.b, and the NMOS strip of the inverter starts a strip break after the mirror's drain.
        i_off = self._end_offset(D["INVP"])
        x["gI"] = max(x["cV3"] + cg(D["INVP"], D["KEEPY"]),
                      x["cNm"] + brk + cg(D["INVN"]),
                      x["pKY"] + pc + r.Gat_b + pc + i_off)
        x["cSc"] = x["gI"] - cg(D["INVN"])
        x["cY"] = x["gI"] + max(cg(D["INVP"]), cg(D["INVN"]))
        W = x["cY"] + edge
        W = -(-W // t.site_w) * t.site_w
        self.width = W

        scols = [_C("c", x["cV2"], "VDD"), _C("g", x["gP"], dev=D["PRE"]), _C("c", x["cN"], "N"),
                 _C("g", x["gKA"], dev=D["KEEPA"]), _C("g", x["gKY"], dev=D["KEEPY"]), _C("c", x["cV3"], "VDD"),
                 _C("g", x["gI"], dev=D["INVP"]), _C("c", x["cY"], "Y")]
        ncols2 = [_C("c", x["cSa"], "VSS"), _C("g", x["gC0"], dev=D["CUTN0"]), _C("g", x["gD0"], dev=D["DIODE0"]),
                  _C("c", x["cA2"], "A"), _C("g", x["gD1"], dev=D["DIODE1"]), _C("g", x["gC1"], dev=D["CUTN1"]),
                  _C("c", x["cSb"], "VSS"), _C("g", x["gM"], dev=D["MIRROR0"]), _C("c", x["cNm"], "N")]
        ncols3 = [_C("c", x["cSc"], "VSS"), _C("g", x["gI"], dev=D["INVN"]), _C("c", x["cY"], "Y")]

        self.draw_template(W)
        ptops = {**self._strip(pcols, y["pb"]), **self._strip(scols, y["pb"])}
        ntops = {}
        for cols in (ncols1, ncols2, ncols3):
            ntops.update(self._strip(cols, y["nb"]))

        # Metal1 levels.
        L1, L2, C1 = y["L1"], y["L2"], y["C1"]
        ma = r.M1_a

        def track(x0, x1, lvl):
            self.m1(x0, lvl, x1, lvl + ma)

        # NMOS contact columns.
        for cols in (ncols1, ncols2, ncols3):
            for col in cols:
                if col.kind != "c":
                    continue
                top = ntops[col.x]
                if col.net == "VSS":
                    m1 = y["nb"] + r.Cnt_c + r.Cnt_a + r.M1_c1
                    self.contacts(col.x, y["nb"], top, 0, m1, "bottom")
                    self.m1(col.x - hw, 0, col.x + hw, m1)
                    continue
                rise = {"A": L1 + ma if col.x == x["cA1"] else C1 + ma, "N": L2 + ma, "CLKB": y["pb"], "Y": y["pin_top"]}[col.net]
                m0 = top - r.Cnt_c - r.Cnt_a - r.M1_c1
                self.contacts(col.x, y["nb"], top, m0, top, "top")
                self.m1(col.x - hw, m0, col.x + hw, rise)

        # PMOS contact columns.
        for col in pcols + scols:
            if col.kind != "c":
                continue
            top = ptops[col.x]
            if col.net == "VDD":
                m0 = top - r.Cnt_c - r.Cnt_a - r.M1_c1
                self.contacts(col.x, y["pb"], top, m0, H, "top")
                self.m1(col.x - hw, m0, col.x + hw, H)
            elif col.net == "X":
                m0 = top - r.Cnt_c - r.Cnt_a - r.M1_c1
                self.contacts(col.x, y["pb"], top, m0, y["xbus_top"], "top")
                self.m1(col.x - hw, m0, col.x + hw, y["xbus_top"])
            elif col.net == "Y":
                self.contacts(col.x, y["pb"], top, y["pb"], y["pin_top"], "bottom")
            else:                      # A, N, CLKB: down from the band
                m1 = y["pb"] + r.Cnt_c + r.Cnt_a + r.M1_c1
                self.contacts(col.x, y["pb"], top, y["pb"], m1, "bottom")
                bottom = {"A": L1, "N": L1, "CLKB": y["nb"]}[col.net]
                self.m1(col.x - hw, bottom, col.x + hw, m1)
        # The X bus.
        track(x["cX0"] - hw, x["cXn"] + hw, y["xbus"])
        # The A bus on L1, from cA1's riser to the drop; the drop to C1.
        track(x["cA1"] - hw, x["drop"] + hw, L1)
        self.m1(x["drop"] - hw, C1, x["drop"] + hw, L1 + ma)

        # Gates of the legs, their pads and landings, alternate legs one level lower.
        upper = L1 - r.M1_b - r.M1_c1 - r.Cnt_a
        lower = upper - r.Cnt_a - 2 * r.M1_c1 - r.M1_b
        if lower - r.M1_c1 < t.rail_w // 2 + r.M1_b:
            raise ValueError(f"{c.name}: no room for the lower input level above the VSS rail")
        legs_drawn = [col for col in pcols if col.kind == "g" and col.dev.role == "leg"]
        for i, col in enumerate(legs_drawn):
            d = col.dev
            cy = upper if i % 2 == 0 else lower
            self.line(col.x, d.l, cy - r.Cnt_d, y["pb"] + d.w + r.Gat_c)
            self.pad(col.x, d.l, col.x, cy)
            self.landing_pin(d.g, col.x, cy)

        # Clock block: CKP/CKN line up to the CLK line, its pad on L1 with the CLK pin; EVAL/DIS line with
        # its pad on C1 and CLKB's track.
        n0 = y["nb"] - r.Gat_c
        self.line(x["gCK"], D["CKP"].l, n0, y["clk1"])
        cy = y["pb"] - r.Cnt_e - r.Cnt_a
        self.pad(x["gCK"], D["CKP"].l, x["gCK"], cy)
        vdd_bottom = ptops[x["cV1"]] - r.Cnt_c - r.Cnt_a - r.M1_c1
        if vdd_bottom - r.M1_b != y["clk_pin1"] or cy != y["clk_c"]:
            raise ValueError(f"{c.name}: CLK pin plan and drawing disagree")
        self.pin("CLK", x["gCK"] - hp, y["clk_pin0"], x["gCK"] + hp, y["clk_pin1"])
        self.line(x["gE"], D["EVAL"].l, n0, y["pb"] + D["EVAL"].w + r.Gat_c)
        self.pad(x["gE"], D["EVAL"].l, x["gE"] - e_off, C1)
        track(x["cB"] - hw, x["gE"] - e_off + end, C1)
        if x["gE"] - e_off + end + r.M1_b > x["cA1"] - hw:
            raise ValueError(f"{c.name}: CLKB's pad crowds A's riser")

        # The CLK line to PRE.
        self.line(x["gP"], D["PRE"].l, y["pb"] - r.Gat_c, y["clk1"])
        self.box("GatPoly.drawing", x["gCK"] - D["CKP"].l // 2, y["clk0"], x["gP"] + D["PRE"].l // 2, y["clk1"])

        # Second stage gates.
        top = {d: y["pb"] + D[d].w + r.Gat_c for d in ("KEEPA", "KEEPY", "INVP")}
        self.line(x["gKA"], D["KEEPA"].l, n0, top["KEEPA"])                    # A: KEEPA and MIRROR
        self.pad(x["gM"], D["MIRROR0"].l, x["gM"] - m_off, C1)
        track(x["drop"] - hw, x["gM"] - m_off + end, C1)                           # A on C1
        self.line(x["gKY"], D["KEEPY"].l, C1 - r.Cnt_d, top["KEEPY"])          # Y: KEEPY
        self.pad(x["gKY"], D["KEEPY"].l, x["pKY"], C1)
        track(x["pKY"] - end, x["cY"] + hw, C1)                                   # Y on C1
        self.line(x["gI"], D["INVP"].l, n0, top["INVP"])                       # N: INVP and INVN
        self.pad(x["gI"], D["INVP"].l, x["gI"] - i_off, L1)
        self.pad(x["gI"], D["INVP"].l, x["gI"] - i_off, L2)
        self.box("GatPoly.drawing", x["gI"] - i_off - pc, L2, x["gI"] - i_off + pc, L1 + r.Cnt_a)  # one poly
        track(x["cN"] - hw, x["gI"] - i_off + end, L1)                            # N on L1
        for g in ("gC0", "gC1"):
            dev = D["CUTN0" if g == "gC0" else "CUTN1"]
            off = cut_pad_off if g == "gC1" else -cut_pad_off
            self.line(x[g], dev.l, n0, L2 + r.Cnt_a + r.Cnt_d)
            self.pad(x[g], dev.l, x[g] + off, L2)
        track(x["gC0"] - cut_pad_off - end, x["gI"] - i_off + end, L2)            # N on L2
        # Diode gates, bridged over their drain with a contact on its riser.
        bridge = ntops[x["cA2"]] + r.Cnt_e
        for g, name in (("gD0", "DIODE0"), ("gD1", "DIODE1")):
            self.line(x[g], D[name].l, n0, bridge + r.Cnt_a + r.Cnt_d)
        self.box("GatPoly.drawing", x["gD0"], bridge - r.Cnt_d, x["gD1"], bridge + r.Cnt_a + r.Cnt_d)
        self.cont(x["cA2"], bridge)

        # The Y pin: the output column.
        self.pin("Y", x["cY"] - hw, t.rail_w // 2 + r.M1_b, x["cY"] + hw, y["pin_top"])

        self.nets["N"] = (x["cN"], L1 + ma // 2)
        self.nets["N_L2"] = (x["cNm"], L2 + ma // 2)
        self.nets["A"] = (x["drop"], C1 + ma // 2)
        return Built(self.ly, self.top, W, dict(self.nets), dynamic=("N", "N_L2"))

    def _end_offset(self, gate):
        """A pad at a track's end, off its line towards the track, by enough that the track's end keeps
        M1.b from a contact column h beyond the line: returns the offset."""
        r = self.r
        h = _snap(r.Cnt_a // 2 + r.Cnt_f + gate.l // 2, r.grid)
        end = r.Cnt_a // 2 + r.M1_c1
        return max(0, _snap(end + r.M1_b + r.M1_a // 2 - h, r.grid))

    def _pad_offset(self, gate, neighbour):
        """A cut gate's pad, off its line away from the diode gate that shares its diffusion, by enough to
        keep Gat.b from that gate's line."""
        r = self.r
        pc = r.Cnt_a // 2 + r.Cnt_d
        gg = _snap(gate.l // 2 + r.Gat_b + neighbour.l // 2, r.grid)
        return max(0, _snap(pc + r.Gat_b + neighbour.l // 2 - gg, r.grid))
