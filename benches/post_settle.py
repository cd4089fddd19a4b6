# ==============================================================================
# post_settle.py   step settling error, both step directions
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ilium.pick import worst
from ilium.bench import supply, transient
from ilium.settle import coupling_ratio, settle_error
from ilium.spectrum import falling_edges, held_samples

DELAY = 8e-9
FINAL = 60e-9
STEPS = {"up": (201e-9, 362.5e-9), "down": (373e-9, 534.5e-9)}
KICK = (152e-9, 152.5e-9)


def main():
    vdd = supply()
    plot = transient("settle")
    time, output = plot.scale, plot["v(outp)"] - plot["v(outn)"]
    edges = falling_edges(time, plot["v(clk)"], vdd / 2)

    errors = []
    for name, (step, reference_after) in STEPS.items():
        edge = edges[edges > step][0]
        reference_edge = edges[edges > reference_after][0]
        reference = held_samples(time, output, [reference_edge], DELAY)[0]
        result = settle_error(time, output, edge, DELAY, FINAL, reference=reference)
        print(f"settle_{name}_final_mv = {1e3 * abs(result['value'] - result['final_value']):.4f}")
        print(f"settle_{name}_reference_mv = {1e3 * abs(result['value'] - reference):.4f}")

        # node X at the hold edge against the long-track case
        for side in ("p", "n"):
            node = plot[f"v(out{side})"]
            moved = held_samples(time, node, [edge, reference_edge], 0.0)
            print(f"x_edge_{name}_{side}_mv = {1e3 * (moved[0] - moved[1]):.4f}")
        errors.append(result["error"])

    ratio = coupling_ratio(time, plot["v(outp)"], plot["v(xdut.xcore.hp)"], *KICK)
    print(f"coupling_ratio = {ratio:.4f}")

    error, _ = worst(errors, "max")
    print(f"settle_error_mv = {1e3 * error:.4f}")


if __name__ == "__main__":
    main()
