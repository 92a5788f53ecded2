import os
import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("integrator")

LAYERS = {
    "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal5": (67, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
}
PINS = {"Metal1": 8, "Metal2": 10, "Metal3": 30}
variants = {}


# HELPERS
def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(
        pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(kind, params, x, y, rotate=False):
    key = (kind, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(kind, "SG13_dev", params)
    top.insert(pya.DCellInstArray(
        variants[key].cell_index(), pya.DCplxTrans(1, 90 if rotate else 0, False, x, y)))


def via(bottom, top_layer, x, y, columns=1, rows=1):
    place("via_stack", {"b_layer": bottom, "t_layer": top_layer,
                        "vn_columns": columns, "vn_rows": rows}, x, y)


def track(x, y1, y2, layer="Metal2"):
    box(layer, x - 0.15, y1, x + 0.15, y2)


def stub(x_from, x_to, y, half):
    """M1 from a device terminal to a vertical Metal2 track, with its via."""
    box("Metal1", x_from, y - half, x_to, y + half)
    via("Metal1", "Metal2", x_to, y)


def label(layer, text, x, y):
    pin = layout.layer(PINS[layer], 2)
    top.shapes(pin).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    top.shapes(layout.layer(PINS[layer], 25)).insert(pya.DText(text, x, y))


def tap(kind, x, y, length):
    """A horizontal ntap1 or ptap1 row, 1 um tall, from (x, y)."""
    place(kind, {"w": "1u", "l": f"{length:.2f}u"}, x + length, y, rotate=True)


# PMOS UNIT
# One 1 um finger with its gate contact in the middle, 0.25 um above the channel.
# Units stack at 2 um. The doublet's units are 56 um long and the CMFB's 28 um.
def unit(x, y, length, left, gate, right):
    middle = x + 0.34 + length / 2
    place("pmos", {"w": "1u", "l": f"{length}u", "ng": "1"}, x, y)
    box("GatPoly", middle - 0.15, y + 1.18, middle + 0.15, y + 1.26)
    via("GatPoly", "Metal1", middle, y + 1.4)
    box("Metal1", min(gate, middle + 0.13), y + 1.3, max(gate, middle + 0.13), y + 1.5)
    via("Metal1", "Metal2", gate, y + 1.4)
    stub(x + 0.23, left, y + 0.5, 0.2)
    stub(x + length + 0.45, right, y + 0.5, 0.2)


def dummy(x, y, length, tie_y):
    """A unit with every terminal on the ntap row whose metal edge is at tie_y."""
    middle = x + 0.34 + length / 2
    place("pmos", {"w": "1u", "l": f"{length}u", "ng": "1"}, x, y)
    box("GatPoly", middle - 0.15, y + 1.18, middle + 0.15, y + 1.26)
    via("GatPoly", "Metal1", middle, y + 1.4)
    box("Metal1", x + 0.07, y + 1.3, middle + 0.13, y + 1.5)
    box("Metal1", x + 0.07, min(tie_y, y), x + 0.23, max(tie_y, y + 1.5))
    box("Metal1", x + length + 0.45, min(tie_y, y), x + length + 0.61, max(tie_y, y + 1.0))


# LONG STRIP
# One finger of 0.15, 0.3 or 1.2 um, its gate contact tab um from the left end and
# just above the contacts. Returns the x of its left and right contacts and the y of
# their middle. The PCell widens a 0.15 um finger to 0.3 um under its contacts, which
# puts the right contact 0.06 um further out.
RIGHT_CONTACT = {0.15: 0.51, 0.3: 0.45, 1.2: 0.45}


def strip(kind, length, x, y, tab, diode=False, width=0.15):
    place(kind, {"w": f"{width}u", "l": f"{length}u", "ng": "1"}, x, y)
    top_y = y + max(width, 0.3)
    box("GatPoly", x + tab - 0.15, top_y + 0.1, x + tab + 0.15, top_y + 0.26)
    via("GatPoly", "Metal1", x + tab, top_y + 0.4)
    box("Metal1", x + tab - 0.2, top_y + 0.27, x + tab + 0.2, top_y + 0.53)
    right = length + RIGHT_CONTACT[width]
    if diode:
        drain = 0.07 if tab < length / 2 else right
        box("Metal1", x + tab, top_y + 0.27, x + drain + 0.16, top_y + 0.53)
        box("Metal1", x + drain, y + 0.02, x + drain + 0.16, top_y + 0.53)
    return x + 0.15, x + right + 0.08, (y + top_y) / 2


# FLOORPLAN
# Three gm_cell rows in one n-well, each 29.5 um tall between shared ntap rows,
# the CMFB beside the top row, the NMOS loads below and the capacitors at the bottom.
# The CMFB's start-up followers and sense filter sit right of the vertical tracks.
PAIR_LENGTH, CMFB_LENGTH = 56, 28
PAIR_UNIT, CMFB_UNIT = PAIR_LENGTH + 0.68, CMFB_LENGTH + 0.68
PITCH = 0.8
MIRROR_X = 0.0
PAIR_X = MIRROR_X + 105.74
ROW_Y = [156.0, 185.5, 215.0, 244.5]
OUTP_X, OUTN_X = PAIR_X + PAIR_UNIT + 1.0, PAIR_X + PAIR_UNIT + 1.0 + PITCH
VCM_X, SENSE_X, CONTROL_X = (OUTN_X + PITCH * n for n in (1, 2, 3))
CMFB_X = CONTROL_X + 1.0
CMFB_MIRROR_X = CMFB_X + CMFB_UNIT + 4.0
EDGE_X = MIRROR_X - 3.0
NMOS_X, NMOS_Y = PAIR_X + PAIR_UNIT - 200.74, 137.0
CAP_X, CAP_PITCH = -40.0, 62.0
START_X = CONTROL_X + 1.5
FILTER_X, FILTER_Y = START_X + 0.6, NMOS_Y + 3.0
P_BAR_Y, N_BAR_Y = 131.5, 125.5

# WELL AND TIES
box("NWell", MIRROR_X - 2.5, ROW_Y[0] - 0.5, OUTN_X + 2.0, ROW_Y[2] + 1.5)
box("NWell", MIRROR_X - 2.5, ROW_Y[2] - 0.5, CMFB_MIRROR_X + 34.0, ROW_Y[3] + 1.5)
for y in ROW_Y:
    right = CMFB_MIRROR_X + 33.5 if y >= ROW_Y[2] else OUTN_X + 1.5
    tap("ntap1", MIRROR_X - 2.0, y, right - MIRROR_X + 2.0)
label("Metal1", "vdd", MIRROR_X + 50.0, ROW_Y[-1] + 0.5)

# DOUBLET ORDER
# Source, gate and drain of the twelve units from the bottom. The A side (tail_a)
# has 5 inp units and 1 inn unit, the B side 1 inp and 5 inn. Both sides have
# their centroid at the middle of the column.
DOUBLET = [
    ("tail_a", "inp", "outn"),
    ("tail_b", "inn", "outp"),
    ("tail_b", "inn", "outp"),
    ("tail_a", "inp", "outn"),
    ("tail_b", "inn", "outp"),
    ("tail_a", "inn", "outp"),
    ("tail_b", "inp", "outn"),
    ("tail_a", "inp", "outn"),
    ("tail_a", "inp", "outn"),
    ("tail_b", "inn", "outp"),
    ("tail_a", "inp", "outn"),
    ("tail_b", "inn", "outp"),
]

# GM CELLS
for stage, base in enumerate(ROW_Y[:3], start=1):
    tracks = {"tail_a": PAIR_X - 1.0 - 3 * PITCH, "tail_b": PAIR_X - 1.0 - 2 * PITCH,
              "inp": PAIR_X - 1.0 - PITCH, "inn": PAIR_X - 1.0, "outp": OUTP_X, "outn": OUTN_X}
    for net in ("tail_a", "tail_b", "inp", "inn"):
        track(tracks[net], base + 3.0, base + 27.5)

    dummy(PAIR_X, base + 1.6, PAIR_LENGTH, base + 0.92)
    for row, (source, gate, drain) in enumerate(DOUBLET, start=1):
        unit(PAIR_X, base + 1.6 + 2 * row, PAIR_LENGTH, tracks[source], tracks[gate],
             tracks[drain])
    dummy(PAIR_X, base + 27.6, PAIR_LENGTH, base + 29.58)

    # Mirror rows sit between the doublet's source stubs, which cross the same tracks.
    # The 1.2 um fingers stand 2.2 um apart, which keeps each gate contact 0.27 um
    # from the poly of the finger above. At 2 um it would be 0.07 um.
    box("Metal1", MIRROR_X - 1.2, base + 0.5, MIRROR_X - 0.8, base + 29.6)
    for y, drain in ((12.4, "tail_a"), (14.6, None), (16.8, "tail_b")):
        source_x, drain_x, contact_y = strip("pmos", 100, MIRROR_X, base + y, 99.5,
                                             diode=drain is None, width=1.2)
        box("Metal1", MIRROR_X - 1.2, contact_y - 0.13, source_x + 0.08, contact_y + 0.13)
        via("Metal1", "Metal2", MIRROR_X + 99.5, base + y + 1.6)
        if drain:
            stub(drain_x - 0.08, tracks[drain], contact_y, 0.13)
    track(MIRROR_X + 99.5, base + 13.8, base + 20.2)

    # Ports out to the left edge on Metal3
    for y, track_x, name in ((20.0, MIRROR_X + 99.5, f"bias{stage}"),
                             (22.0, tracks["inp"], f"in{stage}p"),
                             (24.0, tracks["inn"], f"in{stage}n")):
        box("Metal3", EDGE_X, base + y - 0.15, track_x, base + y + 0.15)
        via("Metal2", "Metal3", track_x, base + y)
        label("Metal3", name, EDGE_X + 0.3, base + y)

# CMFB PAIRS
# Interdigitated and common-centroid, dummies at both ends. Drains on the left.
CMFB = [
    ("sense", "outp", "tail_p"),
    ("control", "vcm", "tail_p"),
    ("sense", "outn", "tail_n"),
    ("control", "vcm", "tail_n"),
    ("control", "vcm", "tail_n"),
    ("sense", "outn", "tail_n"),
    ("control", "vcm", "tail_p"),
    ("sense", "outp", "tail_p"),
]
base = ROW_Y[2]
tracks = {"sense": SENSE_X, "control": CONTROL_X, "vcm": VCM_X, "outp": OUTP_X,
          "outn": OUTN_X, "tail_p": CMFB_X + CMFB_UNIT + 1.0,
          "tail_n": CMFB_X + CMFB_UNIT + 1.0 + PITCH}
dummy(CMFB_X, base + 5.6, CMFB_LENGTH, base + 0.92)
for row, (drain, gate, source) in enumerate(CMFB, start=3):
    unit(CMFB_X, base + 1.6 + 2 * row, CMFB_LENGTH, tracks[drain], tracks[gate],
         tracks[source])
dummy(CMFB_X, base + 23.6, CMFB_LENGTH, base + 29.58)
track(tracks["tail_p"], base + 7.0, base + 23.5)
track(tracks["tail_n"], base + 7.0, base + 23.5)
track(VCM_X, base + 7.0, ROW_Y[3] + 3.0)
label("Metal2", "vcm", VCM_X, ROW_Y[3] + 2.5)

# CMFB MIRROR
box("Metal1", CMFB_MIRROR_X + 31.3, base + 0.5, CMFB_MIRROR_X + 31.7, base + 29.6)
for y, drain in ((12.5, "tail_p"), (14.5, None), (16.5, "tail_n")):
    drain_x, source_x, contact_y = strip("pmos", 30, CMFB_MIRROR_X, base + y, 1.2,
                                         diode=drain is None)
    box("Metal1", source_x - 0.08, contact_y - 0.13, CMFB_MIRROR_X + 31.7, contact_y + 0.13)
    via("Metal1", "Metal2", CMFB_MIRROR_X + 1.2, base + y + 0.7)
    if drain:
        stub(drain_x + 0.08, tracks[drain], contact_y, 0.13)
track(CMFB_MIRROR_X + 1.2, base + 13.0, ROW_Y[3] + 3.0)
label("Metal2", "bias_cmfb", CMFB_MIRROR_X + 1.2, ROW_Y[3] + 2.5)

# NMOS LOADS AND CMFB DIODE
# Loads interdigitated in rows above the control diode. Sources on the left, on a
# ptap column, and ptap rows above and below for latch-up.
NMOS = ["control", "outp", "outn", "outp", "outn", "outn", "outp", "outn", "outp"]
tracks = {"outp": OUTP_X, "outn": OUTN_X, "control": CONTROL_X}
tap("ptap1", NMOS_X, NMOS_Y - 1.6, 200.74)
tap("ptap1", NMOS_X, NMOS_Y + 14.7, 200.74)
place("ptap1", {"w": "1u", "l": "17.3u"}, NMOS_X - 2.5, NMOS_Y - 1.6)
for y in (NMOS_Y - 1.1, NMOS_Y + 15.2):
    box("Metal1", NMOS_X - 2.42, y - 0.4, NMOS_X + 0.5, y + 0.4)
for row, drain in enumerate(NMOS):
    y = NMOS_Y + 1.5 * row
    diode = drain == "control"
    source_x, drain_x, contact_y = strip("nmos", 200, NMOS_X, y, 199.5 if diode else 1.2,
                                         diode=diode)
    box("Metal1", NMOS_X - 2.0, contact_y - 0.13, source_x + 0.08, contact_y + 0.13)
    stub(drain_x - 0.08, tracks[drain], contact_y, 0.13)
    if not diode:
        via("Metal1", "Metal2", NMOS_X + 1.2, y + 0.7)
track(NMOS_X + 1.2, NMOS_Y + 2.0, NMOS_Y + 12.9)
label("Metal2", "load_gate", NMOS_X + 1.2, NMOS_Y + 7.0)
label("Metal1", "vss", NMOS_X + 50.0, NMOS_Y - 1.1)

# SENSE DEVICE
# In the control diode's array, in the top row at the tracks' end. Source up to the
# ptap row above.
sense_y = NMOS_Y + 13.5
sense_x = NMOS_X + 150.0
source_x, drain_x, contact_y = strip("nmos", 50, sense_x, sense_y, 49.5, width=0.3)
box("Metal1", source_x - 0.08, contact_y, source_x + 0.08, NMOS_Y + 15.2)
stub(drain_x - 0.08, SENSE_X, contact_y, 0.13)
stub(sense_x + 49.5, CONTROL_X, sense_y + 0.7, 0.13)

# START-UP FOLLOWERS
# Two rows above a ptap row, which joins the loads' upper ptap row across the tracks.
# A Metal1 strap brings vdd out of the first gm_cell row's ntap, and one riser takes
# both drains up to it. Sources and gates pass under the tracks on Metal1.
tap("ptap1", START_X, NMOS_Y + 14.7, 11.0)
box("Metal1", NMOS_X + 200.0, NMOS_Y + 14.78, START_X + 0.5, NMOS_Y + 15.62)
box("Metal1", OUTN_X + 1.0, ROW_Y[0] + 0.08, START_X + 10.67, ROW_Y[0] + 0.92)
for y, source in ((NMOS_Y + 16.4, OUTP_X), (NMOS_Y + 17.9, OUTN_X)):
    source_x, drain_x, contact_y = strip("nmos", 10, START_X, y, 1.2)
    stub(source_x + 0.08, source, contact_y, 0.13)
    stub(START_X + 1.2, SENSE_X, y + 0.7, 0.13)
box("Metal1", START_X + 10.51, NMOS_Y + 16.42, START_X + 10.67, ROW_Y[0] + 0.5)

# SENSE FILTER
# Top plate to the sense track on TopMetal1, bottom plate up to the ptap row
place("cmim", {"w": "8u", "l": "8u"}, FILTER_X, FILTER_Y)
box("TopMetal1", SENSE_X, FILTER_Y + 3.18, FILTER_X + 1.0, FILTER_Y + 4.82)
via("Metal2", "TopMetal1", SENSE_X, FILTER_Y + 4.0, 2, 2)
box("Metal5", FILTER_X + 3.0, FILTER_Y + 8.0, FILTER_X + 5.0, NMOS_Y + 15.2)
via("Metal1", "Metal5", FILTER_X + 4.0, NMOS_Y + 15.2, 2, 2)

# OUTPUT AND CMFB LINES
track(OUTP_X, P_BAR_Y, ROW_Y[2] + 27.5)
track(OUTN_X, N_BAR_Y, ROW_Y[2] + 27.5)
track(SENSE_X, FILTER_Y + 4.0, ROW_Y[2] + 23.0)
track(CONTROL_X, NMOS_Y, ROW_Y[2] + 23.0)
label("Metal2", "outp", OUTP_X, ROW_Y[1] + 2.0)
label("Metal2", "outn", OUTN_X, ROW_Y[1] + 2.0)
label("Metal2", "control", CONTROL_X, ROW_Y[1] + 2.0)

# CAPACITORS
# ABBA in both rows, so each side's centroid is the array's middle. The columns
# are joined on TopMetal1 above the array, the inner (outn) pair below the outer.
SIDES = ["outp", "outn", "outn", "outp"]
for column, side in enumerate(SIDES):
    left = CAP_X + CAP_PITCH * column
    for row in range(2):
        place("cmim", {"w": "57.735u", "l": "57.735u"}, left, CAP_PITCH * row)
    bar = P_BAR_Y if side == "outp" else N_BAR_Y
    box("TopMetal1", left + 26.87, 30.0, left + 30.87, bar + 1.5)
box("TopMetal1", CAP_X + 26.87, P_BAR_Y - 1.5, CAP_X + 3 * CAP_PITCH + 30.87, P_BAR_Y + 1.5)
box("TopMetal1", CAP_X + CAP_PITCH + 26.87, N_BAR_Y - 1.5, OUTN_X + 1.3, N_BAR_Y + 1.5)
via("Metal2", "TopMetal1", OUTP_X, P_BAR_Y, 2, 2)
via("Metal2", "TopMetal1", OUTN_X, N_BAR_Y, 2, 2)

# Bottom plates as one Metal5 sheet on vss, reached from the lower ptap row
box("Metal5", CAP_X - 0.6, -0.6, CAP_X + 3 * CAP_PITCH + 58.335, 121.0)
box("Metal5", CAP_X + 9.0, 120.0, CAP_X + 11.0, NMOS_Y - 0.6)
via("Metal1", "Metal5", CAP_X + 10.0, NMOS_Y - 1.1, 2, 2)

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/integrator.gds")
