# ==============================================================================
# post_headroom.py   saturation margins and the operating point
# ==============================================================================

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ilium.pick import worst
from ilium.bench import plots
from ilium.raw import RawFileError

TRACK_FROM = 48.7e-9
MARGIN = re.compile(r"v\(@n\.(xt?buf)\.x(\w+)\.nsg13_lv_([np])mos\[vsat\]\)")


def devices(plot, buffer):
    """Devices whose margins the deck saved, with their kind (n or p)."""
    found = {match[2]: match[3] for match in map(MARGIN.fullmatch, plot.variables) if match and match[1] == buffer}
    if "m1" not in found or "m2" not in found:
        raise RawFileError(f"headroom.raw lacks the margins of M1 and M2 in {buffer}")
    return found


def probe(plot, buffer, device, kind, value):
    return np.real(plot[f"v(@n.{buffer}.x{device}.nsg13_lv_{kind}mos[{value}])"])


def main():
    records = plots("headroom")
    if len(records) != 2:
        raise RawFileError(f"headroom.raw holds {len(records)} plots, 2 expected")
    sweep, track = records
    tracking = track.scale >= TRACK_FROM

    # Operating point at both ends of the sweep
    output, node_y, node_g = (np.real(sweep[name]) for name in ("v(out)", "v(xbuf.y)", "v(g)"))
    for end, index in (("bottom", 0), ("top", -1)):
        vin = sweep.scale[index]
        print(f"op_{end}_vin_v = {vin:.3f}")
        print(f"op_{end}_x_v = {output[index]:.4f}")
        print(f"op_{end}_vsg1_v = {output[index] - vin:.4f}")
        print(f"op_{end}_y_v = {node_y[index]:.4f}")
        print(f"op_{end}_g_v = {node_g[index]:.4f}")

    # Margins of every device at nodes X, Y and G
    margins = []
    for device, kind in devices(sweep, "xbuf").items():
        dc = probe(sweep, "xbuf", device, kind, "vsat")
        moving = probe(track, "xtbuf", device, kind, "vsat")[tracking]
        for end, index in (("bottom", 0), ("top", -1)):
            vds = abs(probe(sweep, "xbuf", device, kind, "vds")[index])
            vdss = abs(probe(sweep, "xbuf", device, kind, "vdss")[index])
            print(f"op_{end}_{device}_vds_mv = {1e3 * vds:.1f}")
            print(f"op_{end}_{device}_vdsat_mv = {1e3 * vdss:.1f}")
        print(f"sat_{device}_dc_mv = {1e3 * dc.min():.2f}")
        print(f"sat_{device}_track_mv = {1e3 * moving.min():.2f}")
        margins += [dc.min(), moving.min()]

    current = np.real(sweep["i(@n.xbuf.xm1.nsg13_lv_pmos[ids])"])
    print(f"m1_current_min_ua = {1e6 * np.abs(current).min():.2f}")
    print(f"m1_current_max_ua = {1e6 * np.abs(current).max():.2f}")
    margin, _ = worst(margins, "min")
    print(f"sat_margin_mv = {1e3 * margin:.2f}")


if __name__ == "__main__":
    main()
