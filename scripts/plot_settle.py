# ==============================================================================
# plot_settle.py   falling full-scale step from a settle run
# ==============================================================================

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ilium.raw import find_plot, read_raw
from ilium.spectrum import falling_edges

STEP = 373e-9


def main(raw, png, vdd=1.2):
    plot = find_plot(read_raw(raw), "Transient Analysis")
    time = plot.scale
    edge = falling_edges(time, plot["v(clk)"], vdd / 2)
    edge = edge[edge > STEP][0]
    window = (time > STEP - 3e-9) & (time < edge + 12e-9)
    nanoseconds = (time[window] - STEP) * 1e9

    figure, (outputs, inner) = plt.subplots(2, 1, figsize=(6, 4.4), sharex=True)
    outputs.plot(nanoseconds, plot["v(outp)"][window], label="OUTP")
    outputs.plot(nanoseconds, plot["v(outn)"][window], label="OUTN")
    outputs.set_ylabel("output (V)")
    inner.plot(nanoseconds, plot["v(xdut.xcore.hp)"][window], label="hold node, P side")
    inner.plot(nanoseconds, plot["v(xdut.xcore.gp)"][window], label="node G, P side")
    inner.plot(nanoseconds, plot["v(xdut.xcore.hn)"][window], label="hold node, N side")
    inner.plot(nanoseconds, plot["v(xdut.xcore.gn)"][window], label="node G, N side")
    inner.set_ylabel("inner nodes (V)")
    inner.set_xlabel("time after the input step (ns)")
    for axes in (outputs, inner):
        for mark in (edge - STEP, edge - STEP + 8e-9):
            axes.axvline(mark * 1e9, color="grey", lw=0.6, ls="--")
        axes.legend(fontsize=7, loc="right")
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=80)
    print(f"wrote {png}")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot_settle.py RAW PNG [VDD]")
    main(sys.argv[1], sys.argv[2], *[float(word) for word in sys.argv[3:]])
