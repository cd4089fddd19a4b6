# ==============================================================================
# post_track_hold.py   held-sample spectrum and supply current
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ilium.bench import supply, transient
from ilium.spectrum import held_samples, hold_edges, tone_metrics

START = 200e-9
SAMPLES = 64
DELAY = 8e-9
PERIOD = 20e-9
SWITCH = Path(__file__).resolve().parent.parent / "circuits" / "bootstrap_switch.spice"
SWITCH_PORTS = {"in": "v(inp)", "out": "v(xdut.xcore.hp)", "track": "v(xdut.track)", "track_b": "v(xdut.track_b)",
                "hold": "v(xdut.hold)", "vss": None}


def switch_stress(plot, vdd):
    """Largest |VDS| and largest |VGS| or |VGD| of the P-side switch's devices."""
    def node(name):
        name = name.lower()
        if name == "vdd":
            return np.full(len(plot.scale), vdd)
        if name in SWITCH_PORTS:
            return np.zeros(len(plot.scale)) if SWITCH_PORTS[name] is None else np.real(plot[SWITCH_PORTS[name]])
        # the boosted gate is a port of the switch, so it is named in the core
        candidates = [f"v(xdut.xcore.xswp_{name})", f"v(xdut.xcore.xswp.{name})"]
        if name == "gate":
            candidates.insert(0, "v(xdut.xcore.sgp)")
        found = next((candidate for candidate in candidates if candidate in plot), candidates[-1])
        return np.real(plot[found])

    drain_source, gate = 0.0, 0.0
    for line in SWITCH.read_text().splitlines():
        words = line.split("$")[0].split()
        if len(words) > 5 and words[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            drain, control, source = (node(word) for word in words[1:4])
            drain_source = max(drain_source, np.abs(drain - source).max())
            gate = max(gate, np.abs(control - source).max(), np.abs(control - drain).max())
    if not drain_source:
        sys.exit(f"post_track_hold: no MOS device read from {SWITCH}")
    return drain_source, gate


def main():
    vdd = supply()
    plot = transient("track_hold")
    time = plot.scale

    # Hold edges and samples
    edges = hold_edges(time, plot["v(clk)"], vdd / 2, START, SAMPLES)
    held = held_samples(time, plot["v(outp)"] - plot["v(outn)"], edges, DELAY)
    metrics = tone_metrics(held, signal_bin=31)

    # Supply current over the sampled periods
    window = (time >= edges[0]) & (time <= edges[0] + SAMPLES * PERIOD)
    current = -np.real(plot["i(vdd)"])
    idd = np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])

    print(f"sfdr_db = {metrics['sfdr_db']:.3f}")
    print(f"sndr_db = {metrics['sndr_db']:.3f}")
    print(f"hd2_dbc = {metrics['hd2_dbc']:.3f}")
    print(f"hd3_dbc = {metrics['hd3_dbc']:.3f}")
    print(f"idd_ma = {idd * 1e3:.4f}")

    drain_source, gate = switch_stress(plot, vdd)
    print(f"switch_vds_max_v = {drain_source:.3f}")
    print(f"switch_vgs_max_v = {gate:.3f}")


if __name__ == "__main__":
    main()
