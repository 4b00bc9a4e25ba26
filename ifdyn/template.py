"""Row template measured from sg13g2_stdcell.

From a kit cell's GDS: the prBoundary, the NWell, the two pSD regions (bottom tap and PMOS), the
tap Activ under each rail and the pitch of the tap contacts. From the kit's LEF: the site, its size
and the rail width (the VDD pin's full-width RECT). All values in nm (the GDS database unit).
"""
import re
from dataclasses import dataclass

from .kit import KitError

REFERENCE_CELL = "sg13g2_inv_1"


@dataclass(frozen=True)
class Template:
    site: str
    site_w: int          # CoreSite width
    height: int          # row height = prBoundary height
    rail_w: int          # Metal1 rail width, centred on y = 0 and y = height
    nwell_y0: int        # NWell bottom edge
    nwell_y1: int        # NWell top edge (above the cell)
    nwell_ext: int       # NWell beyond the prBoundary, left and right
    psd_p_y0: int        # pSD over the PMOS region
    psd_p_y1: int
    psd_tap_y0: int      # pSD over the substrate tap under VSS
    psd_tap_y1: int
    psd_ext: int         # pSD beyond the prBoundary, left and right
    ptap_y0: int         # tap Activ under VSS (P+)
    ptap_y1: int
    ntap_y0: int         # tap Activ under VDD (N+ in NWell)
    ntap_y1: int
    tap_cont_pitch: int  # tap contacts: x = offset + k * pitch
    tap_cont_offset: int


def _boxes(layout, cell, lp):
    li = layout.find_layer(*lp)
    if li is None:
        return []
    return [s.bbox() for s in cell.shapes(li).each() if not s.is_text()]


def measure_gds(kit, cellname=REFERENCE_CELL):
    import klayout.db as db
    path = kit.path("stdcell_gds")
    ly = db.Layout()
    try:
        ly.read(str(path))
    except RuntimeError as e:
        raise KitError(f"kit GDS {path} unreadable: {e}") from e
    if ly.dbu != 0.001:
        raise KitError(f"kit GDS {path}: database unit {ly.dbu} um, expected 0.001")
    cell = ly.cell(cellname)
    if cell is None:
        raise KitError(f"cell {cellname} missing from {path}")
    bnd = _boxes(ly, cell, kit.layer("prBoundary", "boundary"))
    if len(bnd) != 1 or bnd[0].left != 0 or bnd[0].bottom != 0:
        raise KitError(f"{cellname}: expected one prBoundary at the origin, found {bnd}")
    w, h = bnd[0].width(), bnd[0].height()
    nw = _boxes(ly, cell, kit.layer("NWell"))
    if len(nw) != 1:
        raise KitError(f"{cellname}: expected one NWell rectangle, found {len(nw)}")
    nw = nw[0]
    if -nw.left != nw.right - w:
        raise KitError(f"{cellname}: NWell not symmetric about the cell")
    psd = _boxes(ly, cell, kit.layer("pSD"))
    p_tap = [b for b in psd if b.bottom < 0 < b.top]
    p_mos = [b for b in psd if b.bottom > 0 and b.top < h]
    if not p_tap or len(p_mos) != 1:
        raise KitError(f"{cellname}: pSD regions not as in a row cell: {psd}")
    p_tap = max(p_tap, key=lambda b: b.width())
    p_mos = p_mos[0]
    act = _boxes(ly, cell, kit.layer("Activ"))
    ptap = [b for b in act if b.bottom < 0 < b.top and b.width() == w]
    ntap = [b for b in act if b.bottom < h < b.top and b.width() == w]
    if len(ptap) != 1 or len(ntap) != 1:
        raise KitError(f"{cellname}: tap Activ under the rails not found")
    cont = _boxes(ly, cell, kit.layer("Cont"))
    xs = sorted({b.center().x for b in cont if ptap[0].contains(b.center())})
    if len(xs) < 2:
        raise KitError(f"{cellname}: fewer than two tap contacts, pitch not measurable")
    pitch = xs[1] - xs[0]
    site, site_w, site_h, rail_w = measure_lef(kit, cellname)
    if site_h != h:
        raise KitError(f"{cellname}: LEF height {site_h} nm differs from the GDS {h} nm")
    return Template(site=site, site_w=site_w, height=h, rail_w=rail_w,
                    nwell_y0=nw.bottom, nwell_y1=nw.top, nwell_ext=-nw.left,
                    psd_p_y0=p_mos.bottom, psd_p_y1=p_mos.top,
                    psd_tap_y0=p_tap.bottom, psd_tap_y1=p_tap.top, psd_ext=-p_mos.left,
                    ptap_y0=ptap[0].bottom, ptap_y1=ptap[0].top,
                    ntap_y0=ntap[0].bottom, ntap_y1=ntap[0].top,
                    tap_cont_pitch=pitch, tap_cont_offset=xs[0] % pitch)


def _um(s):
    return int(round(float(s) * 1000))


def measure_lef(kit, cellname=REFERENCE_CELL):
    """(site name, site width, height, rail width) in nm from the kit's cell LEF."""
    path = kit.path("stdcell_lef")
    text = path.read_text(errors="replace")
    m = re.search(rf"^MACRO {re.escape(cellname)}\s*$(.*?)^END {re.escape(cellname)}\s*$", text, re.S | re.M)
    if not m:
        raise KitError(f"MACRO {cellname} missing from {path}")
    body = m.group(1)
    site = re.search(r"^\s*SITE\s+(\S+)\s*;", body, re.M)
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", body, re.M)
    if not site or not size:
        raise KitError(f"{path}: MACRO {cellname} has no SITE or SIZE line")
    site = site.group(1)
    sdef = re.search(rf"^SITE\s+{re.escape(site)}\s*$(.*?)^END\s+{re.escape(site)}", text, re.S | re.M)
    ssize = sdef and re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", sdef.group(1))
    if not ssize:
        raise KitError(f"{path}: SITE {site} has no SIZE")
    w, h = _um(size.group(1)), _um(size.group(2))
    vdd = re.search(r"PIN VDD(.*?)END VDD", body, re.S)
    rails = [] if not vdd else [tuple(_um(v) for v in r) for r in
                                re.findall(r"RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;", vdd.group(1))]
    rail = [r for r in rails if r[0] == 0 and r[2] == w]
    if len(rail) != 1:
        raise KitError(f"{path}: MACRO {cellname} VDD has no full-width rail RECT")
    x0, y0, x1, y1 = rail[0]
    if _um(ssize.group(2)) != h:
        raise KitError(f"{path}: SITE {site} height differs from MACRO {cellname}")
    return site, _um(ssize.group(1)), h, y1 - y0
