# ==============================================================================
# post_settle.py   step settling error and node Y, both step directions
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ilium.pick import worst
from ilium.bench import supply, transient
from ilium.raw import RawFileError
from ilium.settle import coupling_ratio, settle_error, window_minimum
from ilium.spectrum import falling_edges, held_samples

DELAY = 8e-9
FINAL = 60e-9
DRIFT_FROM = 30e-9
STEPS = {"up": (201e-9, 362.5e-9), "down": (373e-9, 534.5e-9)}
KICK = (152e-9, 152.5e-9)
SIDES = ("p", "n")
SINKS = ("mbc", "mb")


def node_y(plot, side):
    """Node Y of one buffer under its schematic or its extracted name, or None."""
    for name in (f"v(xdut.xcore.xbuf{side}.y)", f"v(xdut.xcore.xbuf{side}_y)"):
        if name in plot:
            return name
    return None


def sink_margin(plot, side, device):
    """VDS - VDSsat of one of the sinks under node Y. Only a schematic run
    has the device probes, and there a missing one is an error."""
    name = f"v(@n.xdut.xcore.xbuf{side}.x{device}.nsg13_lv_nmos[vsat])"
    if name not in plot:
        raise RawFileError(f"settle.raw lacks {name} although node Y has its schematic name")
    return np.real(plot[name])


def main():
    vdd = supply()
    plot = transient("settle")
    time, output = plot.scale, plot["v(outp)"] - plot["v(outn)"]
    edges = falling_edges(time, plot["v(clk)"], vdd / 2)

    # Node Y is probed by name. An extracted core whose node Y matched no
    # schematic net has none, and then its figures are left out with a note.
    nodes = {side: node_y(plot, side) for side in SIDES}
    schematic = all(name is not None and name.endswith(".y)") for name in nodes.values())
    for side, name in nodes.items():
        if name is None:
            print(f"node Y of side {side} is not in this netlist, so its "
                  "y_edge and settle_y_min figures are not available")
    if not schematic:
        print("the sink margins need the schematic's device probes, so "
              "settle_sat figures are not available in this run")

    errors = []
    for name, (step, reference_after) in STEPS.items():
        edge = edges[edges > step][0]
        reference_edge = edges[edges > reference_after][0]
        reference = held_samples(time, output, [reference_edge], DELAY)[0]
        result = settle_error(time, output, edge, DELAY, FINAL, reference=reference, drift_from=DRIFT_FROM)
        print(f"settle_{name}_final_mv = {1e3 * abs(result['value'] - result['final_value']):.4f}")
        print(f"settle_{name}_reference_mv = {1e3 * abs(result['value'] - reference):.4f}")
        print(f"settle_{name}_droop_uv_per_ns = {1e-3 * result['drift']:.3f}")

        # nodes X and Y at the hold edge against the long-track case
        for side in SIDES:
            node = plot[f"v(out{side})"]
            moved = held_samples(time, node, [edge, reference_edge], 0.0)
            print(f"x_edge_{name}_{side}_mv = {1e3 * (moved[0] - moved[1]):.4f}")
        for side in SIDES:
            if nodes[side] is None:
                continue
            node = np.real(plot[nodes[side]])
            moved = held_samples(time, node, [edge, reference_edge], 0.0)
            print(f"y_edge_{name}_{side}_mv = {1e3 * (moved[0] - moved[1]):.4f}")

        # node Y and the sinks over the track phase from the step to its hold edge
        for side in SIDES:
            if nodes[side] is None:
                continue
            least = window_minimum(time, np.real(plot[nodes[side]]), step, edge)
            print(f"settle_y_min_{name}_{side}_mv = {1e3 * least:.2f}")
            if schematic:
                for device in SINKS:
                    margin = window_minimum(time, sink_margin(plot, side, device), step, edge)
                    print(f"settle_sat_{device}_{name}_{side}_mv = {1e3 * margin:.2f}")
        errors.append(result["error"])

    ratio = coupling_ratio(time, plot["v(outp)"], plot["v(xdut.xcore.hp)"], *KICK)
    print(f"coupling_ratio = {ratio:.4f}")

    error, _ = worst(errors, "max")
    print(f"settle_error_mv = {1e3 * error:.4f}")


if __name__ == "__main__":
    main()
