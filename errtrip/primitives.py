# ----------------------------------------------------------------------------
# primitives.py : sky130 thick-oxide devices, resistors and rings
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

LAYERS = {
    "nwell":      (64, 20),
    "diff":       (65, 20),
    "tap":        (65, 44),
    "diff_res":   (65, 13),
    "poly":       (66, 20),
    "licon":      (66, 44),
    "poly_res":   (66, 13),
    "li":         (67, 20),
    "mcon":       (67, 44),
    "met1":       (68, 20),
    "via":        (68, 44),
    "met2":       (69, 20),
    "via2":       (69, 44),
    "met3":       (70, 20),
    "hvi":        (75, 20),
    "urpm":       (79, 20),
    "nsdm":       (93, 44),
    "psdm":       (94, 20),
    "npc":        (95, 20),
    "hvntm":      (125, 20),
    "met1_label": (68, 5),
    "met2_label": (69, 5),
    "met3_label": (70, 5),
    "met1_pin":   (68, 16),
    "met2_pin":   (69, 16),
    "met3_pin":   (70, 16),
}

# ----------------------------------------------------------------------------
# Grid and assembly constants (nm)
# ----------------------------------------------------------------------------

GRID  = 5
PITCH = 460

# Cells of one kind abut, so that their implants and hvi merge. Cells that
# do not abut keep at least CELL_SPACE apart (hvi and hvntm spacing), and
# xhigh_po cells keep XHIGH_PO_SPACE because their urpm overhangs the bbox.
CELL_SPACE     = 700
URPM_OVERHANG  = 175
XHIGH_PO_SPACE = 840 + 2 * URPM_OVERHANG

# ring cross-section, measured inwards from the ring's outer edge
RING_WIDTH = 2 * PITCH
RING_TAP   = (330, 700)
RING_LICON = (430, 600)
RING_LI    = (375, 600)
RING_MCON  = (375, 545)
RING_MET1  = (315, 605)

# Thick-oxide diffusion spacings to the wells and taps around a device
# (diff/tap.15b, 17, 19 and 20, and diff/tap.9).
NWELL_ENCLOSURE = 330
NDIFF_TO_PTAP   = 370
NDIFF_TO_NWELL  = 340
PDIFF_TO_NTAP   = 270
PDIFF_TO_PTAP   = 760

# xhigh_po poly to any diffusion or tap, and to n+ diffusion (poly.9, rpm.3 + nsd.5a)
XHIGH_PO_TO_DIFF  = 480
XHIGH_PO_TO_NDIFF = 525

# ----------------------------------------------------------------------------
# Design rules (nm)
# ----------------------------------------------------------------------------

CUT          = 170   # licon and mcon
LICON_SPACE  = 170
MCON_SPACE   = 190
DIFF_LICON   = 40    # licon.5a
DIFF_LICON_1 = 60    # licon.5c, one direction
LICON_GATE   = 55    # licon.11
POLY_LICON   = 50    # licon.8
POLY_LICON_1 = 80    # licon.8a, one direction
LI_LICON_1   = 80    # li.5, one direction
MET1_MCON    = 30    # ct.4 / met1.4
MET1_MCON_1  = 60    # met1.5, one direction
NPC_LICON    = 100
PC_TO_PDIFF  = 235   # licon.9 + psdm.5a
GATE_ENDCAP  = 130   # poly.8
SDM_DIFF     = 125   # nsd/psd enclosure of diff and tap
HVNTM_DIFF   = 185   # hvntm.3
MV_DIFF_SPACE = 300  # diff/tap.15a

VIA1       = 150
VIA1_MET   = 55
VIA1_MET_1 = 85
VIA2       = 200

# ----------------------------------------------------------------------------
# Device geometry (nm)
# ----------------------------------------------------------------------------

# The gate clears each contact column by half a cut and licon.11.
GATE_CLEAR = CUT // 2 + LICON_GATE

# mos rows, from the diffusion's edges to the cell's
MOS_BOTTOM = HVNTM_DIFF
MOS_HEAD   = 240     # diffusion top to the gate contact (licon.14, licon.9 + psdm.5a)
MOS_TOP    = MOS_HEAD + CUT + NPC_LICON
MOS_MIN_W  = 420
MOS_MIN_L  = 500

# xhigh_po: 0.35 um body, 0.19 x 2.0 um contacts ending at the poly_res edge
XHIGH_PO_WIDTH  = 350
XHIGH_PO_CUT    = (190, 2000)
XHIGH_PO_HEAD   = XHIGH_PO_CUT[1] + POLY_LICON_1
XHIGH_PO_MARGIN = 280
XHIGH_PO_CELL   = 2 * PITCH

# nd_hv: contact rows clear of the diff_res marker by licon.5c
ND_HV_MARGIN = HVNTM_DIFF
ND_HV_HEAD   = CUT + 2 * DIFF_LICON_1
ND_HV_MIN_W  = 290


@dataclass
class Cell:
    name: str
    width: int
    height: int
    shapes: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)

    def add(self, layer, box):
        self.shapes.append((layer, box))
        return box


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def _nm(value_um, what):
    nm = round(value_um * 1000)
    if abs(nm - value_um * 1000) > 1e-6 or nm % GRID:
        raise ValueError(f"{what} {value_um} um is off the {GRID} nm grid")
    return nm


def _snap(value):
    return (value // GRID) * GRID


def _cuts(low, high, size, space):
    """Lower edges of as many cuts as fit in [low, high], centred on the grid."""
    if high - low < size:
        return []
    count = (high - low - size) // (size + space) + 1
    span = count * size + (count - 1) * space
    start = low + _snap((high - low - span) // 2)
    return [start + index * (size + space) for index in range(count)]


def _column(cell, layer, x, low, high, size, space):
    """A column of square cuts centred on x; returns the span they take."""
    edges = _cuts(low, high, size, space)
    for y in edges:
        cell.add(layer, (x - size // 2, y, x + size // 2, y + size))
    return (edges[0], edges[-1] + size) if edges else None


def _row(cell, layer, y, low, high, size, space):
    """A row of square cuts centred on y; returns the span they take."""
    edges = _cuts(low, high, size, space)
    for x in edges:
        cell.add(layer, (x, y - size // 2, x + size, y + size // 2))
    return (edges[0], edges[-1] + size) if edges else None


def _label(value_nm):
    return f"{value_nm / 1000:g}".replace(".", "p")


# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------

def mos(kind, width_um, length_um, reach_nm=0):
    """One nfet_g5v0d10v5 or pfet_g5v0d10v5 finger, source left, drain right, gate contacted above."""
    if kind not in ("nfet", "pfet"):
        raise ValueError(f"unknown transistor kind {kind!r}")
    width = _nm(width_um, "width")
    length = _nm(length_um, "length")
    if width < MOS_MIN_W or length < MOS_MIN_L:
        raise ValueError(f"{kind} {width_um}/{length_um} is below {MOS_MIN_W / 1000}/{MOS_MIN_L / 1000} um")
    if reach_nm < 0 or reach_nm % GRID:
        raise ValueError(f"reach {reach_nm} nm must be a positive multiple of {GRID} nm")

    tracks = max(2, -(-(length + 2 * GATE_CLEAR) // PITCH))
    source = PITCH
    drain = (tracks + 1) * PITCH
    bottom = max(MOS_BOTTOM, reach_nm)
    top = bottom + width
    name = f"{kind}_w{_label(width)}_l{_label(length)}" + (f"_r{reach_nm}" if reach_nm else "")
    cell = Cell(name, (tracks + 2) * PITCH, top + MOS_TOP)

    # wells and implants
    cell.add("hvi", (0, 0, cell.width, cell.height))
    if kind == "nfet":
        cell.add("nsdm", (0, 0, cell.width, cell.height))
        cell.add("hvntm", (0, 0, cell.width, cell.height))
    else:
        cell.add("psdm", (0, 0, cell.width, top + SDM_DIFF))

    # diffusion
    edge = CUT // 2 + DIFF_LICON
    cell.add("diff", (source - edge, bottom, drain + edge, top))

    # source and drain columns
    for terminal, x in (("S", source), ("D", drain)):
        licons = _column(cell, "licon", x, bottom + DIFF_LICON_1, top - DIFF_LICON_1, CUT, LICON_SPACE)
        cell.add("li", (x - CUT // 2, min(licons[0] - LI_LICON_1, bottom),
                        x + CUT // 2, max(licons[1] + LI_LICON_1, top)))
        _column(cell, "mcon", x, bottom + MET1_MCON_1, top - MET1_MCON_1, CUT, MCON_SPACE)
        half = CUT // 2 + VIA1_MET
        cell.pins[terminal] = ("met1", cell.add("met1", (x - half, bottom - reach_nm, x + half, top)))

    # gate, centred between the columns
    slack = drain - source - 2 * GATE_CLEAR - length
    gate_left = source + GATE_CLEAR + _snap(slack // 2)
    gate_right = gate_left + length
    track = ((gate_left + gate_right) // (2 * PITCH)) * PITCH
    cut_low = top + MOS_HEAD
    cut_high = cut_low + CUT
    head_half = CUT // 2 + POLY_LICON
    cell.add("poly", (gate_left, bottom - GATE_ENDCAP, gate_right, cut_high + POLY_LICON_1))
    cell.add("poly", (min(gate_left, track - head_half), cut_low - POLY_LICON_1,
                      max(gate_right, track + head_half), cut_high + POLY_LICON_1))

    # gate contact
    cell.add("licon", (track - CUT // 2, cut_low, track + CUT // 2, cut_high))
    cell.add("npc", (track - CUT // 2 - NPC_LICON, cut_low - NPC_LICON, track + CUT // 2 + NPC_LICON, cut_high + NPC_LICON))
    cell.add("li", (track - CUT // 2 - LI_LICON_1, cut_low - LI_LICON_1, track + CUT // 2 + LI_LICON_1, cut_high + LI_LICON_1))
    cell.add("mcon", (track - CUT // 2, cut_low, track + CUT // 2, cut_high))
    pad = VIA1 // 2 + VIA1_MET_1
    middle = (cut_low + cut_high) // 2
    cell.pins["G"] = ("met1", cell.add("met1", (track - pad, middle - pad, track + pad, middle + pad)))
    return cell


# ----------------------------------------------------------------------------
# Guard rings
# ----------------------------------------------------------------------------

def _band(cell, layer, span, width, height):
    """Four sides of a ring band at [inner, outer) distances from the cell edge."""
    low, high = span
    cell.add(layer, (low, low, width - low, high))
    cell.add(layer, (low, height - high, width - low, height - low))
    cell.add(layer, (low, high, high, height - high))
    cell.add(layer, (width - high, high, width - low, height - high))


def tap_ring(kind, inner_width_nm, inner_height_nm):
    """A p+ or n+ tap ring in hvi, contacted all round and strapped on met1."""
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"unknown ring kind {kind!r}")
    if inner_width_nm <= 0 or inner_width_nm % PITCH:
        raise ValueError(f"inner width {inner_width_nm} nm must be a multiple of {PITCH} nm")
    if inner_height_nm <= 0 or inner_height_nm % GRID:
        raise ValueError(f"inner height {inner_height_nm} nm must be a multiple of {GRID} nm")
    width = inner_width_nm + 2 * RING_WIDTH
    height = inner_height_nm + 2 * RING_WIDTH
    cell = Cell(f"{kind}_ring_{inner_width_nm}x{inner_height_nm}", width, height)

    # The implant fills the band up to the hole, so that a cell abutting the
    # hole merges with it or meets the opposite implant edge to edge.
    cell.add("hvi", (0, 0, width, height))
    _band(cell, "psdm" if kind == "ptap" else "nsdm", (0, RING_WIDTH), width, height)
    for layer, span in (("tap", RING_TAP), ("li", RING_LI), ("met1", RING_MET1)):
        _band(cell, layer, span, width, height)

    # Contacts stop short of the corners, so that Magic does not merge a row
    # and a column into one L-shaped contact.
    start = RING_TAP[1] + 75
    for layer, span, space in (("licon", RING_LICON, LICON_SPACE), ("mcon", RING_MCON, MCON_SPACE)):
        near = (span[0] + span[1]) // 2
        _row(cell, layer, near, start, width - start, CUT, space)
        _row(cell, layer, height - near, start, width - start, CUT, space)
        _column(cell, layer, near, start, height - start, CUT, space)
        _column(cell, layer, width - near, start, height - start, CUT, space)

    cell.pins["B"] = ("met1", (RING_MET1[0], RING_MET1[0], RING_MET1[1], height - RING_MET1[0]))
    return cell


# ----------------------------------------------------------------------------
# Resistors
# ----------------------------------------------------------------------------

def xhigh_po(length_um):
    """One vertical res_xhigh_po_0p35 strip of the given body length, contacted at both ends."""
    length = _nm(length_um, "length")
    if length <= 0:
        raise ValueError("xhigh_po length must be positive")
    height = 2 * (XHIGH_PO_MARGIN + XHIGH_PO_HEAD) + length
    cell = Cell(f"xhigh_po_l{_label(length)}", XHIGH_PO_CELL, height)
    x = XHIGH_PO_CELL // 2
    half = XHIGH_PO_WIDTH // 2
    poly_low = XHIGH_PO_MARGIN
    poly_high = height - XHIGH_PO_MARGIN
    body_low = poly_low + XHIGH_PO_HEAD
    body_high = body_low + length

    # implants; urpm overhangs the cell to meet urpm.1a on a lone strip
    urpm_half = 1270 // 2
    cell.add("urpm", (x - urpm_half, poly_low - 200, x + urpm_half, poly_high + 200))
    cell.add("psdm", (0, poly_low - 110, XHIGH_PO_CELL, poly_high + 110))
    cell.add("npc", (x - half - 95, poly_low - 95, x + half + 95, poly_high + 95))

    cell.add("poly", (x - half, poly_low, x + half, poly_high))
    cell.add("poly_res", (x - half, body_low, x + half, body_high))

    # heads; each cut ends on the poly_res edge
    cut_half = XHIGH_PO_CUT[0] // 2
    for terminal, (low, high) in (("A", (body_low - XHIGH_PO_CUT[1], body_low)),
                                  ("B", (body_high, body_high + XHIGH_PO_CUT[1]))):
        cell.add("licon", (x - cut_half, low, x + cut_half, high))
        cell.add("li", (x - half, low, x + half, high))
        mcons = _column(cell, "mcon", x, low, high, CUT, MCON_SPACE)
        pad = VIA1 // 2 + VIA1_MET_1
        cell.pins[terminal] = ("met1", cell.add("met1", (x - pad, mcons[0] - MET1_MCON_1, x + pad, mcons[1] + MET1_MCON_1)))
    return cell


def _nd_hv_pin(cell_width, left, right):
    """The pin track nearest the cell's middle and the met1 half-width that li allows about it."""
    track = ((cell_width // 2) // PITCH) * PITCH
    if cell_width // 2 - track > PITCH // 2:
        track += PITCH
    return track, _snap(min(track - left, right - track))


def nd_hv(width_um, length_um):
    """One vertical res_generic_nd__hv strip, contacted across its width at both ends."""
    width = _nm(width_um, "width")
    length = _nm(length_um, "length")
    if width < ND_HV_MIN_W or length <= 0:
        raise ValueError(f"nd_hv {width_um}/{length_um} is below the {ND_HV_MIN_W / 1000} um diffusion width")

    # The narrowest cell that keeps diff/tap.15a to its neighbours and still
    # has room for a pin centred on a track.
    cell_width = -(-(width + MV_DIFF_SPACE) // PITCH) * PITCH
    while True:
        left = _snap((cell_width - width) // 2)
        right = left + width
        licon_low = left + DIFF_LICON_1
        licon_high = right - DIFF_LICON_1
        edges = _cuts(licon_low, licon_high, CUT, LICON_SPACE)
        li_left = edges[0] - LI_LICON_1
        li_right = edges[-1] + CUT + LI_LICON_1
        track, half = _nd_hv_pin(cell_width, li_left, li_right)
        if half >= VIA1 // 2 + VIA1_MET_1:
            break
        cell_width += PITCH

    bottom = ND_HV_MARGIN
    body_low = bottom + ND_HV_HEAD
    body_high = body_low + length
    top = body_high + ND_HV_HEAD
    height = top + ND_HV_MARGIN
    cell = Cell(f"nd_hv_w{_label(width)}_l{_label(length)}", cell_width, height)

    for layer in ("hvi", "nsdm", "hvntm"):
        cell.add(layer, (0, 0, cell_width, height))
    cell.add("diff", (left, bottom, right, top))
    cell.add("diff_res", (left, body_low, right, body_high))

    for terminal, middle in (("A", bottom + ND_HV_HEAD // 2), ("B", top - ND_HV_HEAD // 2)):
        _row(cell, "licon", middle, licon_low, licon_high, CUT, LICON_SPACE)
        cell.add("li", (li_left, middle - CUT // 2, li_right, middle + CUT // 2))
        _row(cell, "mcon", middle, track - half + MET1_MCON_1, track + half - MET1_MCON_1, CUT, MCON_SPACE)
        pad = VIA1 // 2 + VIA1_MET_1
        cell.pins[terminal] = ("met1", cell.add("met1", (track - half, middle - pad, track + half, middle + pad)))
    return cell


# ----------------------------------------------------------------------------
# Vias
# ----------------------------------------------------------------------------

def via1():
    """met1 to met2, centred on the origin; met1 runs vertically, met2 horizontally."""
    cell = Cell("via1", 320, 320)
    cell.add("via", (-75, -75, 75, 75))
    cell.pins["M1"] = ("met1", cell.add("met1", (-130, -160, 130, 160)))
    cell.pins["M2"] = ("met2", cell.add("met2", (-160, -140, 160, 140)))
    return cell


def via2():
    """met2 to met3, centred on the origin; met2 runs horizontally, met3 vertically."""
    cell = Cell("via2", 400, 620)
    cell.add("via2", (-100, -100, 100, 100))
    cell.pins["M2"] = ("met2", cell.add("met2", (-185, -140, 185, 140)))
    cell.pins["M3"] = ("met3", cell.add("met3", (-200, -310, 200, 310)))
    return cell
