# ==============================================================================
# post_fvf_loop.py   phase margin, loop gain and node Z impedance
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ilium.loop import dominant_pole, doublet, middlebrook, node_impedance, open_loop_impedance, phase_margin
from ilium.pick import worst
from ilium.bench import plots
from ilium.raw import RawFileError

CASES = [(mode, level) for mode in ("hold", "track") for level in ("bottom", "middle", "top")]
PLOTS = 2 * len(CASES) + 1
CAPACITANCE_AT = 30e6


def main():
    records = plots("fvf_loop")
    if len(records) != PLOTS:
        raise RawFileError(f"fvf_loop.raw holds {len(records)} plots, {PLOTS} expected")

    # Loop gain of each case
    margins, unity, gains, poles, loop_gains = [], [], [], [], []
    for index, (mode, level) in enumerate(CASES):
        voltage, current = records[2 * index], records[2 * index + 1]
        freq = voltage.scale

        # Tv from the series source, Ti from the shunt source
        tv = -voltage["v(g)"] / voltage["v(g2)"]
        forward = -current["i(vinj)"]
        ti = (1 - forward) / forward
        loop_gain = middlebrook(tv, ti)
        margin, crossing = phase_margin(freq, loop_gain)
        gain, pole = dominant_pole(freq, loop_gain)
        print(f"pm_{mode}_{level}_deg = {margin:.2f}")
        print(f"gbw_{mode}_{level}_mhz = {crossing / 1e6:.2f}")
        print(f"dc_gain_{mode}_{level}_db = {gain:.2f}")
        print(f"pole_{mode}_{level}_khz = {pole / 1e3:.1f}")
        margins.append(margin)
        unity.append(crossing)
        gains.append(gain)
        poles.append(pole)
        loop_gains.append(loop_gain)

    margin, index = worst(margins, "min")
    print(f"phase_margin_deg = {margin:.2f}")
    print(f"gbw_mhz = {unity[index] / 1e6:.2f}")
    print(f"dc_gain_db = {gains[index]:.2f}")
    print(f"pole_khz = {poles[index] / 1e3:.1f}")

    # Node Z, 1 A into it with the loop closed, hold at the middle level. The
    # loop gain of the same case opens it again.
    probe = records[-1]
    hold_middle = loop_gains[CASES.index(("hold", "middle"))]
    if len(probe.scale) != len(hold_middle) or not np.allclose(probe.scale, records[2].scale):
        raise RawFileError("the node Z run and the hold, middle loop run have different sweeps")
    opened = open_loop_impedance(probe["v(xbuf.z)"], hold_middle)
    resistance, capacitance = node_impedance(probe.scale, opened, CAPACITANCE_AT)
    print(f"z_resistance_kohm = {resistance / 1e3:.4f}")
    print(f"z_capacitance_30mhz_pf = {capacitance * 1e12:.3f}")

    # Shifter from node Z to node G, a doublet through the bypass capacitor
    gain, ratio, centre = doublet(probe.scale, probe["v(g)"] / probe["v(xbuf.z)"])
    print(f"shifter_dc_gain = {gain:.4f}")
    print(f"shifter_hf_ratio = {ratio:.4f}")
    print(f"shifter_doublet_mhz = {centre / 1e6:.2f}")


if __name__ == "__main__":
    main()
