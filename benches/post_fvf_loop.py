# ==============================================================================
# post_fvf_loop.py   phase margin, loop gain and node Y impedance
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ilium.loop import dominant_pole, middlebrook, node_impedance, phase_margin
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
    margins, unity, gains, poles = [], [], [], []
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

    margin, index = worst(margins, "min")
    print(f"phase_margin_deg = {margin:.2f}")
    print(f"gbw_mhz = {unity[index] / 1e6:.2f}")
    print(f"dc_gain_db = {gains[index]:.2f}")
    print(f"pole_khz = {poles[index] / 1e3:.1f}")

    # Node Y, 1 A into it with the loop closed, hold at the middle level
    probe = records[-1]
    resistance, capacitance = node_impedance(probe.scale, probe["v(xbuf.y)"], CAPACITANCE_AT)
    print(f"y_resistance_kohm = {resistance / 1e3:.4f}")
    print(f"y_capacitance_30mhz_pf = {capacitance * 1e12:.3f}")


if __name__ == "__main__":
    main()
