# ----------------------------------------------------------------------
# rules_cases.py   Layouts at and past each thick-oxide rule limit
# ----------------------------------------------------------------------
#
# The limits are written out here, not read from the deck, so that a
# wrong value in the deck fails a case.

import os
import sys

import klayout.db as db

# ----------------------------------------------------------------------
# Layers and limits
# ----------------------------------------------------------------------

LAYERS = {
    "diff":  (65, 20),
    "tap":   (65, 44),
    "licon": (66, 44),
    "nwell": (64, 20),
    "nsdm":  (93, 44),
    "psdm":  (94, 20),
    "hvi":   (75, 20),
    "hvntm": (125, 20),
}

WELL_SPACE    = 0.43
TIP_SPACE     = 0.185
IMPLANT_SPACE = 0.13
LICON_SIZE    = 0.17
GRID          = 0.005

# Implant round active (n/psd.5a), nwell round an N tap (hvdifftap.19)
# and HVI round everything drawn
IMPLANT_ENCLOSURE = 0.125
WELL_ENCLOSURE    = 0.33
HVI_MARGIN        = 1.0

# ----------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------


def box(layer, x1, y1, x2, y2):
    return [(layer, (x1, y1, x2, y2))]


def grown(layer, x1, y1, x2, y2, by):
    return box(layer, x1 - by, y1 - by, x2 + by, y2 + by)


def active(kind, implant, x1, y1, x2, y2):
    return box(kind, x1, y1, x2, y2) + grown(implant, x1, y1, x2, y2, IMPLANT_ENCLOSURE)


def n_diff(x1, y1, x2, y2):
    return active("diff", "nsdm", x1, y1, x2, y2)


def p_diff(x1, y1, x2, y2):
    return active("diff", "psdm", x1, y1, x2, y2)


def licon(x, y):
    half = LICON_SIZE / 2
    return box("licon", x - half, y - half, x + half, y + half)


def centred_licon(x1, y1, x2, y2):
    return licon((x1 + x2) / 2, (y1 + y2) / 2)


def bare_p_tap(x1, y1, x2, y2):
    return active("tap", "psdm", x1, y1, x2, y2)


def bare_n_tap(x1, y1, x2, y2):
    return active("tap", "nsdm", x1, y1, x2, y2) + grown("nwell", x1, y1, x2, y2, WELL_ENCLOSURE)


# Taps of the other rules' cases hold one licon each, so that licon.16
# stays out of their results
def p_tap(x1, y1, x2, y2):
    return bare_p_tap(x1, y1, x2, y2) + centred_licon(x1, y1, x2, y2)


def n_tap(x1, y1, x2, y2):
    return bare_n_tap(x1, y1, x2, y2) + centred_licon(x1, y1, x2, y2)


# A 1 by 0.5 um active at the origin with a second layer's box above its
# top edge at the given space, 0.7 um high and wider on both sides
def above(first, layer, space, height=0.7):
    return first(0, 0, 1, 0.5) + box(layer, -0.5, 0.5 + space, 1.5, 0.5 + space + height)


# A P tap butting an N diffusion along x = 0, each implant stopping at
# the butting edge, and hvntm round the diffusion from the given left
# edge
def butted(hvntm_left):
    return (box("tap", -0.5, 0, 0, 0.5)
            + licon(-0.25, 0.25)
            + box("psdm", -0.625, -0.125, 0, 0.625)
            + box("diff", 0, 0, 1, 0.5)
            + box("nsdm", 0, -0.125, 1.125, 0.625)
            + box("hvntm", hvntm_left, -0.185, 1.185, 0.685))


def moved(shapes, dx, dy):
    return [(layer, (x1 + dx, y1 + dy, x2 + dx, y2 + dy))
            for layer, (x1, y1, x2, y2) in shapes]


# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------

PAST = GRID

CASES = {
    # hvdifftap.18 and hvdifftap.24
    "rules_hvdifftap18_past":    above(n_diff, "nwell", WELL_SPACE - PAST),
    "rules_hvdifftap18_limit":   above(n_diff, "nwell", WELL_SPACE),
    "rules_hvdifftap18_corner_past":
        n_diff(0, 0, 1, 0.5) + box("nwell", 1.3, 0.805, 2.3, 1.805),
    "rules_hvdifftap18_corner_limit":
        n_diff(0, 0, 1, 0.5) + box("nwell", 1.3, 0.81, 2.3, 1.81),
    "rules_hvdifftap18_straddle":
        n_diff(0, 0, 1, 0.5) + box("nwell", 0.5, -0.5, 1.5, 1.0),

    # hvdifftap.20
    "rules_hvdifftap20_past":    above(p_tap, "nwell", WELL_SPACE - PAST),
    "rules_hvdifftap20_limit":   above(p_tap, "nwell", WELL_SPACE),

    # hvntm.5
    "rules_hvntm5_past":         above(p_diff, "hvntm", TIP_SPACE - PAST),
    "rules_hvntm5_limit":        above(p_diff, "hvntm", TIP_SPACE),
    "rules_hvntm5_overlap":      above(p_diff, "hvntm", -0.1),

    # hvntm.6a and hvntm.6b
    "rules_hvntm6a_past":        above(p_tap, "hvntm", TIP_SPACE - PAST),
    "rules_hvntm6a_limit":       above(p_tap, "hvntm", TIP_SPACE),
    "rules_hvntm6a_overlap":     above(p_tap, "hvntm", -0.1),
    "rules_hvntm6b_butting":     butted(0),
    "rules_hvntm6b_overlap":     butted(-PAST),
    "rules_hvntm6b_side_past":
        butted(0) + box("hvntm", -0.5, 0.5 + TIP_SPACE - PAST, 0, 1.5),

    # nsd.7 and psd.7
    "rules_nsd7_diff_past":      above(p_diff, "nsdm", IMPLANT_SPACE - PAST),
    "rules_nsd7_diff_limit":     above(p_diff, "nsdm", IMPLANT_SPACE),
    "rules_nsd7_tap_past":       above(p_tap, "nsdm", IMPLANT_SPACE - PAST),
    "rules_nsd7_tap_limit":      above(p_tap, "nsdm", IMPLANT_SPACE),
    "rules_psd7_diff_past":      above(n_diff, "psdm", IMPLANT_SPACE - PAST),
    "rules_psd7_diff_limit":     above(n_diff, "psdm", IMPLANT_SPACE),
    "rules_psd7_tap_past":       above(n_tap, "psdm", IMPLANT_SPACE - PAST),
    "rules_psd7_tap_limit":      above(n_tap, "psdm", IMPLANT_SPACE),

    # licon.16; flush and past move the licon to the tap's right edge
    "rules_licon16_p_bare":      bare_p_tap(0, 0, 1, 0.5),
    "rules_licon16_n_bare":      bare_n_tap(0, 0, 1, 0.5),
    "rules_licon16_one":         p_tap(0, 0, 1, 0.5),
    "rules_licon16_flush":       bare_p_tap(0, 0, 1, 0.5) + licon(1 - LICON_SIZE / 2, 0.25),
    "rules_licon16_past":        bare_p_tap(0, 0, 1, 0.5) + licon(1 - LICON_SIZE / 2 + PAST, 0.25),
    "rules_licon16_merged":      bare_p_tap(0, 0, 1, 0.5) + bare_p_tap(1, 0, 2, 0.5) + licon(0.5, 0.25),
    "rules_licon16_one_of_two":  p_tap(0, 0, 1, 0.5) + moved(bare_p_tap(0, 0, 1, 0.5), 3, 0),

    # Active that the rules cannot judge
    "rules_scope_no_hvi":        n_diff(0, 0, 1, 0.5),
    "rules_scope_no_implant":    box("diff", 0, 0, 1, 0.5),

    # Two rules in one file, with unequal counts
    "rules_unequal":
        above(n_diff, "nwell", WELL_SPACE - PAST)
        + moved(above(n_diff, "nwell", WELL_SPACE - PAST), 10, 0)
        + moved(above(p_diff, "hvntm", TIP_SPACE - PAST), 0, 10),
}

# Cases drawn without HVI round them
NO_HVI = {"rules_scope_no_hvi"}

# ----------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------
#
# One GDS a case, named after it and with a top cell of the same name,
# written by klayout -b -r tests/cases/rules_cases.py -rd output=FOLDER


def write_case(folder, name, shapes, with_hvi):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    if with_hvi:
        xs = [x for _, (x1, _, x2, _) in shapes for x in (x1, x2)]
        ys = [y for _, (_, y1, _, y2) in shapes for y in (y1, y2)]
        shapes = shapes + box("hvi", min(xs) - HVI_MARGIN, min(ys) - HVI_MARGIN,
                              max(xs) + HVI_MARGIN, max(ys) + HVI_MARGIN)
    for layer, (x1, y1, x2, y2) in shapes:
        index = layout.layer(*LAYERS[layer])
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(os.path.join(folder, name + ".gds"))


# Two top cells, which the deck must refuse
def write_two_tops(folder):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in ("rules_two_tops", "rules_second_top"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*LAYERS["diff"])).insert(db.DBox(0, 0, 1, 0.5))
    layout.write(os.path.join(folder, "rules_two_tops.gds"))


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for name, shapes in CASES.items():
        write_case(folder, name, shapes, name not in NO_HVI)
    write_two_tops(folder)


# klayout -b -r sets output as a global; a plain Python takes an argument
if "output" in globals():
    main(globals()["output"])
elif len(sys.argv) == 2:
    main(sys.argv[1])
else:
    sys.exit("usage: python3 tests/cases/rules_cases.py FOLDER")
