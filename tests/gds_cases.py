import os
import random
import sys

import klayout.db as db

# LAYERS of IHP SG13G2, typed here apart from the product so that a wrong number shows
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)
TEXT = (63, 0)

METALS = {"Metal1": METAL1, "Metal2": METAL2, "Metal3": METAL3, "Metal4": METAL4,
          "Metal5": METAL5, "TopMetal2": TOPMETAL2}

TOP = "fulnar_core"


def write_gds(path, shapes, top=TOP, extra_top=None):
    """Shapes are (layer, box) with a box as (x1, y1, x2, y2) in um, or (layer, [(x, y), ...])."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, shape in shapes:
        index = layout.layer(*layer)
        if len(shape) == 4 and not isinstance(shape[0], tuple):
            cell.shapes(index).insert(db.DBox(*shape))
        else:
            cell.shapes(index).insert(db.DPolygon([db.DPoint(x, y) for x, y in shape]))
    if extra_top is not None:
        other = layout.create_cell(extra_top)
        other.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(path))
    return path


# BUILDING BLOCKS

def tie(box):
    return [(ACTIV, box), (PSD, box), (METAL1, box)]


def nplus(shape):
    return [(ACTIV, shape)]


def line(metal, box):
    return [(METALS[metal], box)]


# LATCH-UP CASES

def tie_distance(distance):
    """One N+ area whose far edge is distance from a tie on its left."""
    return tie((-1, 0, 0, 1)) + nplus((distance - 1, 0, distance, 1))


def tie_mid_edge(distance):
    """A strip between two ties: its farthest point is the middle, distance away, not a vertex."""
    return (tie((-distance - 1, 0, -distance, 1)) + tie((distance, 0, distance + 1, 1))
            + nplus((-5, 0, 5, 1)))


def tie_two(near, far, near_first):
    """One N+ area with a tie near on one side and far on the other, inserted in either order."""
    ties = [tie((-1, 0, 0, 1)), tie((near + far - 1, 0, near + far, 1))]
    if not near_first:
        ties.reverse()
    # The area spans near - 1 to near, so its farthest point from the nearest tie is near
    return ties[0] + ties[1] + nplus((near - 1, 0, near, 1))


def tie_two_areas(first, second):
    """Two N+ areas, one each side of a tie, with their far edges first and second away."""
    return tie((-1, 0, 0, 1)) + nplus((first - 1, 0, first, 1)) + nplus((-1 - second, 0, -second, 1))


def tie_diagonal(corner):
    """A 45-degree N+ triangle whose far corner lies corner, corner from the tie's corner."""
    return tie((-1, -1, 0, 0)) + nplus([(corner, corner - 0.5), (corner, corner), (corner - 0.5, corner)])


def tie_diagonal_square(corner):
    """A 1 um N+ square whose nearest corner lies corner, corner from the tie's corner."""
    return tie((-1, -1, 0, 0)) + nplus((corner, corner, corner + 1, corner + 1))


def tie_off_axis(x, y):
    """A 1 um N+ square whose nearest corner lies x, y from the tie's corner."""
    return tie((-1, -1, 0, 0)) + nplus((x, y, x + 1, y + 1))


def tie_exempt(cover):
    """An N+ area 50 um from the tie, under NWell, nSD:block or PWell:block."""
    return tie((-1, 0, 0, 1)) + nplus((49, 0, 50, 1)) + [(cover, (48, -1, 51, 2))]


def tie_partly_in_nwell():
    """An N+ strip from 10 to 40 um, under NWell beyond 25 um: only 10 to 25 um counts."""
    return tie((-1, 0, 0, 1)) + nplus((10, 0, 40, 1)) + [(NWELL, (25, -1, 45, 2))]


def tie_in_ring(inner):
    """An N+ area in the middle of a square tie ring 1 um wide whose inner side is inner um."""
    half = inner / 2
    shapes = []
    for box in [(-half - 1, -half - 1, half + 1, -half), (-half - 1, half, half + 1, half + 1),
                (-half - 1, -half, -half, half), (half, -half, half + 1, half)]:
        shapes += tie(box)
    return shapes + nplus((-0.5, -0.5, 0.5, 0.5))


def tie_none():
    """N+ areas and no tie at all."""
    return nplus((0, 0, 1, 1)) + nplus((5, 0, 6, 1)) + line("Metal1", (0, 0, 1, 1))


# SPACE CASES

def space_pair(metal, wide, narrow, run, gap, side="right", length=None):
    """A wide line and a narrower line gap apart, side by side over run.

    The wide line is length long (run + 1 by default), the narrow line run long and centred on
    it. side says where the narrow line lies: right, left, top or bottom.
    """
    length = run + 1 if length is None else length
    start = (length - run) / 2
    if side in ("right", "left"):
        wide_box = (0, 0, wide, length)
        x = wide + gap if side == "right" else -gap - narrow
        narrow_box = (x, start, x + narrow, start + run)
    else:
        wide_box = (0, 0, length, wide)
        y = wide + gap if side == "top" else -gap - narrow
        narrow_box = (start, y, start + run, y + narrow)
    return tie((-30, -30, -29, -29)) + line(metal, wide_box) + line(metal, narrow_box)


def space_two_pairs(gaps):
    """Two Metal1 pairs, 0.35 um wide against 0.2 um over 1.5 um, with these gaps in this order."""
    shapes = tie((-30, -30, -29, -29))
    for index, gap in enumerate(gaps):
        x = 10 * index
        shapes += line("Metal1", (x, 0, x + 0.35, 2.5))
        shapes += line("Metal1", (x + 0.35 + gap, 0.5, x + 0.55 + gap, 2))
    return shapes


def space_two_wide(metal, wide, run, gap):
    """Two lines, both wide, gap apart over run."""
    return (tie((-30, -30, -29, -29)) + line(metal, (0, 0, wide, run))
            + line(metal, (wide + gap, 0, 2 * wide + gap, run)))


def space_notch(gap):
    """One Metal1 line folded into a U, both arms 0.35 um wide and 3 um long, gap apart."""
    return tie((-30, -30, -29, -29)) + line("Metal1", [
        (0, 0), (0, 3.35), (0.35, 3.35), (0.35, 0.35), (0.35 + gap, 0.35), (0.35 + gap, 3.35),
        (0.7 + gap, 3.35), (0.7 + gap, 0)])


def space_past_short_line(gap):
    """A 10.5 um wide Metal1 line, a 0.5 um long stub 0.2 um beside it and a long line gap away."""
    return (tie((-30, -30, -29, -29)) + line("Metal1", (0, 0, 10.5, 12))
            + line("Metal1", (10.7, 5.75, 10.86, 6.25)) + line("Metal1", (10.5 + gap, 0.5, 11 + gap, 11.5)))


def topmetal2_pair(gap, inductor=False):
    """A 5.5 um wide TopMetal2 line, a 2 um line gap beside it over 52 um, the wide one under IND if asked."""
    shapes = space_pair("TopMetal2", 5.5, 2.0, 52, gap)
    if inductor:
        shapes += [(IND, (-1, -1, 6.5, 54))]
    return shapes


# INPUTS THAT MUST FAIL

def write_garbled(path, size=4096, seed=7, header=False):
    """Random bytes, after a GDS HEADER record if asked."""
    data = random.Random(seed).randbytes(size)
    if header:
        data = b"\x00\x06\x00\x02\x02\x58" + data
    with open(path, "wb") as stream:
        stream.write(data)
    return path


def write_truncated(path):
    full = str(path) + ".full.gds"
    write_gds(full, tie_distance(19.9))
    with open(full, "rb") as stream:
        data = stream.read()
    os.remove(full)
    with open(path, "wb") as stream:
        stream.write(data[:len(data) // 2])
    return path


def no_layers():
    return [(TEXT, (0, 0, 1, 1))]


def no_activ():
    return line("Metal1", (0, 0, 1, 1))


def no_metal():
    return [(ACTIV, (0, 0, 1, 1)), (PSD, (0, 0, 1, 1))]


# NAMED CASES, one just inside and one just outside each rule

CASES = {
    "lu_b_19p9": tie_distance(19.9),
    "lu_b_20p1": tie_distance(20.1),
    "lu_b_near_edge_19p9": tie_distance(20.9),
    "lu_b_near_edge_20p1": tie_distance(21.1),
    "lu_b_mid_edge_19p9": tie_mid_edge(19.9),
    "lu_b_mid_edge_20p1": tie_mid_edge(20.1),
    "lu_b_diagonal_19p9": tie_diagonal(14.071),
    "lu_b_diagonal_20p1": tie_diagonal(14.213),
    "lu_b_diagonal_near_19p9": tie_diagonal_square(14.071),
    "lu_b_diagonal_near_20p1": tie_diagonal_square(14.213),
    # 21 um away at 22.5 degrees, where an octagonal grow of 20 um reaches 21.6 um
    "lu_b_off_axis_21": tie_off_axis(19.401, 8.036),
    "lu_b_ring_19p9": tie_in_ring(39.8),
    "lu_b_ring_20p1": tie_in_ring(40.2),
    "lu_b_nwell": tie_exempt(NWELL),
    "lu_b_nsd_block": tie_exempt(NSD_BLOCK),
    "lu_b_partly_in_nwell": tie_partly_in_nwell(),
    "m1_e_0p21": space_pair("Metal1", 0.35, 0.2, 1.5, 0.21),
    "m1_e_0p23": space_pair("Metal1", 0.35, 0.2, 1.5, 0.23),
    "m1_e_two_wide_0p21": space_two_wide("Metal1", 0.35, 1.5, 0.21),
    "m1_e_notch_0p21": space_notch(0.21),
    "m1_e_width_0p30": space_pair("Metal1", 0.3, 0.2, 1.5, 0.2),
    "m1_e_width_0p31": space_pair("Metal1", 0.31, 0.2, 1.5, 0.2),
    "m1_e_run_1p00": space_pair("Metal1", 0.35, 0.2, 1.0, 0.2),
    "m1_e_run_1p01": space_pair("Metal1", 0.35, 0.2, 1.01, 0.2),
    "m1_e_top_0p21": space_pair("Metal1", 0.35, 0.2, 1.5, 0.21, "top"),
    "m1_f_past_stub_0p56": space_past_short_line(0.56),
    "m1_f_width_10p0": space_pair("Metal1", 10.0, 0.5, 11, 0.55),
    "m1_f_two_wide_0p55": space_two_wide("Metal1", 10.5, 11, 0.55),
    "m1_f_0p55": space_pair("Metal1", 10.5, 0.5, 11, 0.55),
    "m1_f_0p65": space_pair("Metal1", 10.5, 0.5, 11, 0.65),
    "m3_e_0p23": space_pair("Metal3", 0.4, 0.2, 1.5, 0.23),
    "m3_e_0p25": space_pair("Metal3", 0.4, 0.2, 1.5, 0.25),
    "m5_f_0p55": space_pair("Metal5", 10.5, 0.5, 11, 0.55),
    "m5_f_0p65": space_pair("Metal5", 10.5, 0.5, 11, 0.65),
    "tm2_br_4p9": topmetal2_pair(4.9),
    "tm2_br_5p1": topmetal2_pair(5.1),
    "tm2_br_inductor_4p9": topmetal2_pair(4.9, inductor=True),
}


def write_all(folder):
    os.makedirs(folder, exist_ok=True)
    for name, shapes in CASES.items():
        write_gds(os.path.join(folder, name + ".gds"), shapes)


# Writes every named case into a folder, to run other tools on them
if __name__ == "__main__":
    write_all(sys.argv[1])
