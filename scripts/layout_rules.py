#!/usr/bin/env python3
# ==============================================================================
# layout_rules.py   latch-up reach and wide-metal spacing on a GDS
# ==============================================================================

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

# GDS numbers and purposes of the kit's layer table (sg13g2.lyp). The PCells
# look their layers up by name in this table and Magic's GDS style
# (ihp-sg13g2-cifout.tech) writes a subset of it, so any layer outside it is
# reported as unread rather than skipped.
METAL     = (0, 1, 2, 3, 4, 20, 22, 23, 24, 25, 26, 28, 29, 33, 34)
TOP_METAL = (0, 1, 2, 3, 4, 20, 22, 23, 24, 25, 28, 29, 33, 34)
VIA       = (0, 3, 4)
DRAWING   = (0,)

KIT_LAYERS = (
    ("Activ",         1, (0, 1, 2, 3, 4, 19, 20, 22, 23, 26, 27, 28)),
    ("BiWind",        3, (0, 26)),
    ("GatPoly",       5, (0, 1, 2, 3, 4, 22, 23, 26, 27, 28)),
    ("Cont",          6, (0, 3, 4, 26)),
    ("nSD",           7, (0, 21)),
    ("Metal1",        8, METAL),
    ("Passiv",        9, (0, 1, 2, 3, 4, 35, 36, 40)),
    ("Metal2",       10, METAL),
    ("BasPoly",      13, (0, 1, 2, 3, 4)),
    ("pSD",          14, DRAWING),
    ("NLDB",         15, DRAWING),
    ("DigiBnd",      16, (0, 10)),
    ("Via1",         19, VIA),
    ("BackMetal1",   20, METAL),
    ("BackPassiv",   23, DRAWING),
    ("RES",          24, (0, 1)),
    ("SRAM",         25, (0, 1, 4)),
    ("TRANS",        26, DRAWING),
    ("IND",          27, (0, 2, 4, 25)),
    ("SalBlock",     28, DRAWING),
    ("Via2",         29, VIA),
    ("Metal3",       30, METAL),
    ("NWell",        31, (0, 1, 2, 3, 4, 25)),
    ("nBuLay",       32, (0, 1, 2, 3, 4, 21)),
    ("EmWind",       33, (0, 26)),
    ("DeepCo",       35, DRAWING),
    ("MIM",          36, VIA),
    ("EdgeSeal",     39, (0, 4)),
    ("Substrate",    40, (0, 25)),
    ("dfpad",        41, (0, 35, 36)),
    ("ThickGateOx",  44, DRAWING),
    ("PLDB",         45, DRAWING),
    ("PWell",        46, (0, 1, 2, 3, 4, 21)),
    ("IC",           48, DRAWING),
    ("Via3",         49, VIA),
    ("Metal4",       50, METAL),
    ("HeatTrans",    51, DRAWING),
    ("HeatRes",      52, DRAWING),
    ("FBE",          54, DRAWING),
    ("EmPoly",       55, DRAWING),
    ("DigiSub",      60, DRAWING),
    ("NoDRC",        62, DRAWING),
    ("TEXT",         63, DRAWING),
    ("Via4",         66, VIA),
    ("Metal5",       67, METAL),
    ("RadHard",      68, DRAWING),
    ("MemCap",       69, DRAWING),
    ("Varicap",      70, DRAWING),
    ("IntBondVia",   72, DRAWING),
    ("IntBondMet",   73, DRAWING),
    ("DevBondVia",   74, DRAWING),
    ("DevBondMet",   75, DRAWING),
    ("DevTrench",    76, DRAWING),
    ("Redist",       77, DRAWING),
    ("GraphBot",     78, DRAWING),
    ("GraphTop",     79, DRAWING),
    ("AntVia1",      83, DRAWING),
    ("AntMetal2",    84, DRAWING),
    ("GraphCont",    85, DRAWING),
    ("SiWG",         86, (0, 22, 23)),
    ("SiGrating",    87, DRAWING),
    ("SiNGrating",   88, DRAWING),
    ("GraphPas",     89, DRAWING),
    ("EmWind3",      90, DRAWING),
    ("EmWiHV3",      91, DRAWING),
    ("RedBuLay",     92, DRAWING),
    ("SMOS",         93, DRAWING),
    ("GraphPad",     97, DRAWING),
    ("Polimide",     98, (0, 1, 2, 3)),
    ("Recog",        99, (0, 2, 30, 31, 32, 33, 34, 35, 36, 37, 38, 39, 100)),
    ("ColOpen",     101, DRAWING),
    ("GraphMetal1", 109, (0, 22, 23, 24, 26)),
    ("GraphMet1L",  110, (0, 22, 23, 24, 26)),
    ("EXTBlock",    111, DRAWING),
    ("NLDD",        112, DRAWING),
    ("PLDD",        113, DRAWING),
    ("NExt",        114, DRAWING),
    ("PExt",        115, DRAWING),
    ("NExtHV",      116, DRAWING),
    ("PExtHV",      117, DRAWING),
    ("GraphGate",   118, DRAWING),
    ("SiNWG",       119, (0, 22, 23)),
    ("MEMPAD",      124, DRAWING),
    ("TopVia1",     125, VIA),
    ("TopMetal1",   126, TOP_METAL),
    ("INLDPWL",     127, DRAWING),
    ("PolyRes",     128, (0, 1, 2, 3, 4)),
    ("Vmim",        129, DRAWING),
    ("nBuLayCut",   131, DRAWING),
    ("AntMetal1",   132, DRAWING),
    ("TopVia2",     133, VIA),
    ("TopMetal2",   134, TOP_METAL),
    ("SNSRing",     135, DRAWING),
    ("Sensor",      136, DRAWING),
    ("SNSArms",     137, DRAWING),
    ("SNSCMOSVia",  138, DRAWING),
    ("ColWind",     139, DRAWING),
    ("FLM",         142, DRAWING),
    ("HafniumOx",   143, DRAWING),
    ("MEMVia",      145, DRAWING),
    ("ThinFilmRes", 146, DRAWING),
    ("RFMEM",       147, DRAWING),
    ("NoRCX",       148, (0, 41, 42, 43, 44, 45, 46, 47, 48, 49, 50, 51, 52, 53,
                          54, 55, 123, 124, 125, 126, 127, 300, 301)),
    ("SNSBotVia",   149, DRAWING),
    ("SNSTopVia",   151, DRAWING),
    ("DeepVia",     152, DRAWING),
    ("FGEtch",      153, DRAWING),
    ("CtrGat",      154, DRAWING),
    ("FGImp",       155, DRAWING),
    ("EmWiHV",      156, DRAWING),
    ("LBE",         157, DRAWING),
    ("AlCuStop",    159, DRAWING),
    ("NoMetFiller", 160, DRAWING),
    ("prBoundary",  189, (0, 1, 4)),
    ("Exchange0",   190, (0, 1, 2, 25)),
    ("Exchange1",   191, (0, 1, 2, 25)),
    ("Exchange2",   192, (0, 1, 2, 25)),
    ("Exchange3",   193, (0, 1, 2, 25)),
    ("Exchange4",   194, (0, 1, 2, 25)),
    ("isoNWell",    257, DRAWING),
)

KNOWN = {(number, purpose) for _, number, purposes in KIT_LAYERS for purpose in purposes}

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
