#!/usr/bin/env python3
# ==============================================================================
# layout_rules.py   latch-up reach and wide-metal spacing on a GDS
# ==============================================================================

import argparse
import math
import os
import re
import sys
from pathlib import Path
from xml.etree import ElementTree

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

# Every layer of the kit's layer table (sg13g2.lyp) is known. The PCells look
# their layers up by name in this table and Magic's GDS style
# (ihp-sg13g2-cifout.tech) writes a subset of it, so any layer outside it is
# reported as unread rather than skipped. The table is read from the kit.
LAYER_TABLE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def kit_layers(path=LAYER_TABLE):
    if not Path(path).is_file():
        raise FileNotFoundError(f"the kit's layer table {path} is missing")
    pairs = set()
    for source in ElementTree.parse(path).getroot().iter("source"):
        match = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source.text or "")
        if not match:
            raise ValueError(f"unread layer source {source.text!r} in {path}")
        pairs.add((int(match[1]), int(match[2])))
    if not pairs:
        raise ValueError(f"no layers in {path}")
    return pairs


KNOWN = kit_layers()

# drawing layers the rules read, as named in rule_decks/layers_def.drc
ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
IND         = (27, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1":    ((8, 0),   "M1"),
    "Metal2":    ((10, 0),  "M2"),
    "Metal3":    ((30, 0),  "M3"),
    "Metal4":    ((50, 0),  "M4"),
    "Metal5":    ((67, 0),  "M5"),
    "TopMetal2": ((134, 0), "TM2"),
}
METAL_N = ("Metal2", "Metal3", "Metal4", "Metal5")

# ------------------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------------------

# LU.b (deck 7_2_latchup.drc, rule value LU_b)
TIE_REACH = 20.0

# wide-line spacing (deck 5_16_metal1.drc, 5_17_metaln.drc, 5_25_topmetal2.drc),
# reported as M1.e, M3.f, TM2.bR and so on
# rule   layers          wider than  run above  space
WIDE_RULES = (
    ("e",  ("Metal1",),       0.30,     1.0,     0.22),
    ("f",  ("Metal1",),      10.0,     10.0,     0.60),
    ("e",  METAL_N,           0.39,     1.0,     0.24),
    ("f",  METAL_N,          10.0,     10.0,     0.60),
    ("bR", ("TopMetal2",),    5.0,     50.0,     5.00),
)

CIRCLE_POINTS = 64
GDS_HEADER = b"\x00\x06\x00\x02"


class LayoutError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise LayoutError(f"{path}: not a GDS stream")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: {error}") from None
    return layout


def top_cell(layout, name):
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise LayoutError(f"no cell {name}")
        return cell
    tops = layout.top_cells()
    if len(tops) != 1:
        found = ", ".join(cell.name for cell in tops) or "none"
        raise LayoutError(f"need exactly one top cell or --top, found {found}")
    return tops[0]


def unread_layers(layout):
    found = {(info.layer, info.datatype) for info in (layout.get_info(index) for index in layout.layer_indexes())}
    return sorted(found - KNOWN)


def region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def circle(radius):
    # Vertices sit on the circle, so the reach is short by at most 25 nm between
    # them and the check errs on the strict side.
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * step / CIRCLE_POINTS)),
                                round(radius * math.sin(2 * math.pi * step / CIRCLE_POINTS)))
                       for step in range(CIRCLE_POINTS)])


def latchup(layout, cell):
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    wells = region(layout, cell, NWELL) + region(layout, cell, PWELL_BLOCK)

    # N+ area and tie as derived in the deck
    n_active = activ - psd - region(layout, cell, NSD_BLOCK) - wells
    ties = (activ & psd) - wells

    reach = ties.minkowski_sum(circle(round(TIE_REACH / dbu)))
    reach.merge()
    far = n_active - reach
    return [("LU.b", "Activ", piece.bbox()) for piece in far.each_merged()]


def wide_spacing(layout, cell):
    dbu = layout.dbu
    found = []
    rows = [(suffix, name, width, run, space)
            for suffix, names, width, run, space in WIDE_RULES for name in names]
    for suffix, name, width, run, space in rows:
        pair, level = METALS[name]
        metal = region(layout, cell, pair)
        if metal.is_empty():
            continue

        half = round(width / dbu / 2)
        core = metal - region(layout, cell, IND) if name == "TopMetal2" else metal
        wide = core.sized(-half).sized(half) & metal

        # Measure unshielded, because every edge of a wide line lies on the
        # metal edge it came from and would shield the pair.
        pairs = metal.separation_check(wide, round(space / dbu), False, db.Region.Euclidian, None,
                                       round(run / dbu) + 1, None, False, db.Region.NoOppositeFilter,
                                       db.Region.NoRectFilter, False, db.Region.IgnoreProperties,
                                       db.Region.NeverIncludeZeroDistance)
        markers = pairs.polygons()
        markers.merge()
        found.extend((f"{level}.{suffix}", name, marker.bbox()) for marker in markers.each_merged())
    return found


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def location(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) "
            f"({box.right * dbu:.3f}, {box.top * dbu:.3f}) um")


def check(path, top=None):
    layout = read_layout(path)
    unread = unread_layers(layout)
    if unread:
        names = ", ".join(f"{number}/{purpose}" for number, purpose in unread)
        raise LayoutError(f"unread layers {names}")
    cell = top_cell(layout, top)
    violations = latchup(layout, cell) + wide_spacing(layout, cell)
    return [(rule, name, location(box, layout.dbu)) for rule, name, box in violations]


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on a GDS file")
    parser.add_argument("gds")
    parser.add_argument("--top", metavar="CELL")
    options = parser.parse_args(argv)

    try:
        violations = check(options.gds, options.top)
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        print(f"layout_rules: internal error: {type(error).__name__}: {error}", file=sys.stderr)
        return 2

    for rule, name, where in violations:
        print(f"{rule:<7} {name:<10} {where}")
    print(f"layout_rules: {len(violations)} violations")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
