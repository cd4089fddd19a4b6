# ==============================================================================
# post_wake.py   wake-up time and first-sample error
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ilium.pick import worst
from ilium.bench import supply, transient
from ilium.spectrum import falling_edges, held_samples

DELAY = 8e-9
NAMES = ("ramp", "late")


def rising(time, signal, level):
    edges = -falling_edges(-time[::-1], signal[::-1], level)
    return np.sort(edges)


def main():
    vdd = supply()
    plot = transient("wake")
    time = plot.scale
    holds = falling_edges(time, plot["v(clk)"], vdd / 2)

    output = plot["v(outp)"] - plot["v(outn)"]
    wakes = falling_edges(time, plot["v(pd)"], vdd / 2)
    sleeps = np.append(rising(time, plot["v(pd)"], vdd / 2), time[-1])
    readies = rising(time, plot["v(ready)"], vdd / 2)
    if len(wakes) != len(NAMES):
        sys.exit(f"post_wake: PD fell {len(wakes)} times, {len(NAMES)} expected")

    times, errors = [], []
    for name, wake in zip(NAMES, wakes):
        end = sleeps[sleeps > wake][0]
        ready = readies[(readies > wake) & (readies < end)]
        if not len(ready):
            sys.exit(f"post_wake: READY never rose after the {name} wake-up")
        first = holds[holds > ready[0]][0]
        first_value = held_samples(time, output, [first], DELAY)[0]
        steady_value = held_samples(time, output, [holds[holds < end - DELAY][-1]], DELAY)[0]

        print(f"ready_{name}_ns = {1e9 * (ready[0] - wake):.2f}")
        print(f"wake_{name}_ns = {1e9 * (first + DELAY - wake):.2f}")
        print(f"first_sample_{name}_mv = {1e3 * abs(first_value - steady_value):.4f}")
        times.append(first + DELAY - wake)
        errors.append(abs(first_value - steady_value))

    print(f"wake_ns = {1e9 * worst(times, 'max')[0]:.2f}")
    print(f"first_sample_error_mv = {1e3 * worst(errors, 'max')[0]:.4f}")


if __name__ == "__main__":
    main()
