# ==============================================================================
# post_static_transfer.py   static transfer of the whole macro
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ilium.bench import supply, transient
from ilium.spectrum import falling_edges, held_samples, static_distortion

DELAY = 8e-9
LEVELS = np.linspace(-0.4, 0.4, 9)
LAST_EDGES = 250.55e-9 + 60e-9 * np.arange(9)


def main():
    vdd = supply()
    plot = transient("static_transfer")
    time = plot.scale
    edges = falling_edges(time, plot["v(clk)"], vdd / 2)
    chosen = np.array([edges[np.argmin(np.abs(edges - edge))] for edge in LAST_EDGES])
    if np.abs(chosen - LAST_EDGES).max() > 1e-9:
        sys.exit("post_static_transfer: a hold edge is missing from the record")

    inputs = held_samples(time, plot["v(inp)"] - plot["v(inn)"], chosen, DELAY)
    outputs = held_samples(time, plot["v(outp)"] - plot["v(outn)"], chosen, DELAY)
    if np.abs(inputs - LEVELS).max() > 5e-3:
        sys.exit("post_static_transfer: the input levels are not the ones the deck sets")
    result = static_distortion(inputs, outputs, 0.4)

    print(f"static_gain = {result['gain']:.5f}")
    print(f"static_inl_mv = {1e3 * result['inl_v']:.3f}")
    print(f"static_hd2_dbc = {result['hd2_dbc']:.2f}")
    print(f"static_hd3_dbc = {result['hd3_dbc']:.2f}")
    print(f"static_hd5_dbc = {result['hd5_dbc']:.2f}")


if __name__ == "__main__":
    main()
