# ==============================================================================
# model.py   model parameters from block benches, and agreement
# ==============================================================================

import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ilium import model
from ilium.noise import integrated_rms
from ilium.raw import RawFileError, find_plot, read_raw
from ilium.settle import coupling_ratio, time_constant
from ilium.spectrum import falling_edges, held_samples, hold_edges, tone_metrics

DECKS = ROOT / "benches" / "model"
KIT_OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

VCM = 0.30

# Staircase of the steps deck. Each change falls after the sampling instant
# and before the next track phase, so the open switch's feedthrough of the
# step never reaches a held value. Each level is held for two clock periods,
# so every step starts from a settled level, as the step tables mean: the
# folded cascode's recovery from a full-scale step still leaves 0.16 mV to
# 0.18 mV of held error one period later, which with one level a period went
# into whichever entry the walk made next. Seven levels keep the deck's
# length near that of nine levels at one period each.
STEP_LEVELS = np.round(np.linspace(0.10, 0.50, 7), 4)
STEP_START = 39.3e-9
STEP_PERIOD = 20e-9
STEP_HOLD = 2
STEP_EDGE = 100e-12

# Small step of the buffer deck
SMALL_STEP_AT = 20e-9

# Switch deck timing, as typed in benches/model/switch.sp. Each level spans
# seven clock periods; the times below are from the start of its first.
LEVEL_START = 40e-9
LEVEL_SPAN = 140e-9
SWITCH_LEVELS = np.round(np.linspace(0.10, 0.50, 9), 4)
TRACK_CURRENT = 50e-6
QUIET, LOADED = 7.0e-9, 67.0e-9
PEDESTAL_PERIOD = (60e-9, 80e-9)
KICK = (136.55e-9, 137.05e-9)
TONE_EDGES = (50.55e-9, 110.55e-9)
TONE_BEFORE, TONE_AFTER, TONE_STEP = 30.55e-9, 2e-9, 0.05e-9
TONE_RETURN = 8.45e-9
TURN = 80.0
FULL_SCALE, TONE = 0.2, 24.21875e6

# Track-and-hold run, as the track_hold bench takes it
SAMPLES = 64
SIGNAL_BIN = 31
START = 200e-9
DELAY = 8e-9
PERIOD = 20e-9
SOURCE_RESISTANCE = 100.0
LONG_POINTS = 4096
LONG_BIN = 1983


def environment(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"model: {name} is not set; run the bench through signoff")
    return value


# ------------------------------------------------------------------------------
# Deck runs
# ------------------------------------------------------------------------------

def kit_init(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in KIT_OSDI:
        path = osdi / name
        if not path.is_file():
            sys.exit(f"model: no {path}")
        lines.append(f"osdi {path}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def compose(deck, folder, header, netlist, extra=()):
    """The deck with the corner's header and cells ahead of its body, and its
    own includes made absolute. Its .param vdd gives way to the header's."""
    lines = deck.read_text().splitlines()
    body = []
    for line in lines[1:]:
        if re.match(r"\s*\.param\s+vdd\s*=", line, re.IGNORECASE):
            continue
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match and not Path(match.group(1)).is_absolute():
            target = (deck.parent / match.group(1)).resolve()
            if target.is_file():
                line = f".include {target}"
        body.append(line)
    text = [lines[0], f".include {header}", f".include {netlist}", *extra, *body]
    path = folder / deck.name
    path.write_text("\n".join(text) + "\n")
    return path


def simulate(path, folder):
    log = folder / f"{path.stem}.log"
    try:
        result = subprocess.run(["ngspice", "-b", "-o", str(log), path.name], cwd=folder,
                                stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        sys.exit("model: ngspice is not installed")
    text = log.read_text(errors="replace") if log.is_file() else ""
    if result.returncode != 0 or re.search(r"^\s*(Error|.*fatal)", text, re.MULTILINE | re.IGNORECASE):
        sys.exit(f"model: {path.name} failed (exit {result.returncode}), see {log}")


def plots(folder, stem, count):
    records = read_raw(folder / f"{stem}.raw")
    if len(records) != count:
        raise RawFileError(f"{stem}.raw holds {len(records)} plots, {count} expected")
    return records


# ------------------------------------------------------------------------------
# Staircase of the buffer deck
# ------------------------------------------------------------------------------

def sources(side, mirror, points):
    """PWL lines for one side and for the other on the mirrored input, to
    10 fs and 0.1 uV, so that a curve written here is the one simulated."""
    lines = []
    for name, sign in ((side, 1), (mirror, -1)):
        text = " ".join(f"{time * 1e9:.5f}n {VCM + sign * (value - VCM):.7f}" for time, value in points)
        lines.append(f"{name} 0 pwl({text})\n")
    return "".join(lines)


def pair_walk(count):
    """Levels that step through every ordered pair of count levels once, an
    Euler circuit of the complete graph with loops (Hierholzer)."""
    unused = {node: list(range(count)) for node in range(count)}
    stack, walk = [0], []
    while stack:
        node = stack[-1]
        if unused[node]:
            stack.append(unused[node].pop())
        else:
            walk.append(stack.pop())
    return walk[::-1]


def staircase(folder):
    """Every ordered pair of the step levels once, each level held for
    STEP_HOLD clock periods, each change at the end of a hold phase."""
    walk = pair_walk(len(STEP_LEVELS))
    times = [STEP_START + STEP_HOLD * STEP_PERIOD * index for index in range(len(walk) - 1)]
    points = [(0.0, STEP_LEVELS[walk[0]])]
    for time, before, after in zip(times, walk[:-1], walk[1:]):
        points += [(time, STEP_LEVELS[before]), (time + STEP_EDGE, STEP_LEVELS[after])]
    stop = times[-1] + 2 * STEP_PERIOD
    (folder / "staircase.inc").write_text(sources("vstep ins", "vmirror inso", points)
                                          + f".csparam tstop={stop:.6g}\n")
    return walk, times


# ------------------------------------------------------------------------------
# Parameters from the block benches
# ------------------------------------------------------------------------------

def tone_through(level, sign):
    """The 24.2 MHz tone that passes the level at a hold edge, rising (sign 1)
    or falling (sign -1), as a function of the time from that edge, and its
    slope there. It is the full-scale tone, or a little larger near the ends
    of the range, so that every level is passed at 80 degrees of phase or
    less and has a slope."""
    amplitude = max(FULL_SCALE, abs(level - VCM) / np.sin(np.radians(TURN)))
    phase = np.arcsin((level - VCM) / amplitude)
    if sign < 0:
        phase = np.pi - phase
    omega = 2 * np.pi * TONE
    return (lambda time: VCM + amplitude * np.sin(phase + omega * time),
            amplitude * omega * np.cos(phase))


def switch_points():
    """Input of the side under test, as (time, value) points. Each level is
    held for a period, then the tone runs through two track phases and
    passes the level at the hold edge of the second, rising, and after a
    period back at the level it does so again, falling. The sample before
    each edge and the step as its track phase opens are thus the tone's own,
    as in a held record of it, and the input returns to the level after each
    sampling instant."""
    points = [(0.0, SWITCH_LEVELS[0])]
    times = np.arange(-TONE_BEFORE, TONE_AFTER + TONE_STEP / 2, TONE_STEP)
    for index, level in enumerate(SWITCH_LEVELS):
        base = LEVEL_START + LEVEL_SPAN * index
        if index:
            points += [(base, SWITCH_LEVELS[index - 1]), (base + STEP_EDGE, level)]
        for edge, sign in zip(TONE_EDGES, (1, -1)):
            tone = tone_through(level, sign)[0]
            points += [(base + edge + times[0] - STEP_EDGE, level)]
            points += [(base + edge + time, tone(time)) for time in times]
            points += [(base + edge + TONE_RETURN, tone(times[-1])),
                       (base + edge + TONE_RETURN + STEP_EDGE, level)]
    return [(round(time, 14), round(value, 7)) for time, value in points]


def switch_input(folder):
    points = switch_points()
    (folder / "switch_input.inc").write_text(sources("vin ins", "vinn inso", points))
    return points


def switch_figures(folder, vdd):
    (tran,) = plots(folder, "switch", 1)
    time = tran.scale
    clock = falling_edges(time, tran["v(clk)"], vdd / 2)
    track_falls = falling_edges(time, tran["v(track)"], vdd / 2)
    track_rises = falling_edges(time, -tran["v(track)"], -vdd / 2)
    track_falls = track_falls[track_falls > LEVEL_START]
    track_rises = track_rises[track_rises > LEVEL_START]
    clock = clock[clock > LEVEL_START]

    open_delay = float(np.median([track_falls[track_falls > edge][0] - edge for edge in clock[:-1]]))
    track_time = float(np.median([fall - track_rises[track_rises < fall][-1] for fall in track_falls]))

    resistance, step, tones, coupling = [], [], [], []
    hold_node, output = tran["v(hold_node)"], tran["v(out)"]
    across = hold_node - tran["v(in)"]
    for index, level in enumerate(SWITCH_LEVELS):
        base = LEVEL_START + LEVEL_SPAN * index

        def edge(start, stop):
            return clock[(clock > base + start) & (clock < base + stop)][0]

        # Switch resistance, loaded against quiet, and the pedestal
        quiet, loaded = held_samples(time, across, [base + QUIET, base + LOADED], 0.0)
        resistance.append((loaded - quiet) / TRACK_CURRENT)
        step.append(held_samples(time, hold_node, [edge(*PEDESTAL_PERIOD) + DELAY], 0.0)[0] - level)

        # The tone's two passes: hold node and output at the sampling instant,
        # and output and input of the buffer at the edge
        reading = {}
        for name, nominal in zip(("up", "down"), TONE_EDGES):
            crossing = edge(nominal - 10e-9, nominal + 10e-9)
            node, out = (held_samples(time, wave, [crossing + DELAY, crossing], 0.0)
                         for wave in (hold_node, output))
            reading[name] = {"edge": crossing, "node": node[0], "output": out[0],
                             "edge_node": node[1], "edge_output": out[1]}
        tones.append(reading)

        coupling.append(coupling_ratio(time, output, hold_node, base + KICK[0], base + KICK[1]))
    return {"open_delay": open_delay, "track_time": track_time,
            "switch_resistance": np.array(resistance), "pedestal": np.array(step),
            "tones": tones, "coupling": float(np.mean(coupling))}


def tone_figures(switch, points, parameters):
    """Sampling instant and output lag from each level's two passes of the
    tone. The instant is the one at which the model's own hold node, driven
    by the deck's input through the sample before and the tracking RC, meets
    the deck's at both passes once an offset common to both is taken out; so
    the switch's memory of the tone's previous sample is in it. The output
    lag is the difference of the two passes' buffer errors, after the step
    tables' share, over twice the slope."""
    p = parameters
    times, values = np.array(points).T

    def source(time):
        return np.interp(time, times, values)

    def hold(edge, instant):
        constant = dataclasses.replace(p, aperture=np.full(len(p.switch_levels), instant))
        return model.hold_node(constant, source, [edge - PERIOD, edge])

    aperture, output_lag, edge_lag = [], [], []
    for level, reading in zip(SWITCH_LEVELS, switch["tones"]):
        slope = tone_through(level, 1)[1]
        up, down = reading["up"], reading["down"]

        def mismatch(instant):
            return ((up["node"] - hold(up["edge"], instant)["node"][-1])
                    - (down["node"] - hold(down["edge"], instant)["node"][-1]))

        # The mismatch is near linear in the instant, so a few secant steps
        # settle it well below a picosecond
        first, second = 0.1e-9, 0.3e-9
        low, high = mismatch(first), mismatch(second)
        for _ in range(4):
            if high == low:
                break
            first, second = second, second - high * (second - first) / (high - low)
            low, high = high, mismatch(second)
        aperture.append(second)

        error = {}
        for name, value in (("up", up), ("down", down)):
            held = hold(value["edge"], second)
            error[name] = (value["output"] - model.transfer(p, value["node"])
                           - model.step_table(p, "held_error", held["before"][-1], held["after"][-1]))
        output_lag.append(-(error["up"] - error["down"]) / (2 * slope))
        at_edge = [value["edge_output"] - model.transfer(p, value["edge_node"]) for value in (up, down)]
        edge_lag.append(-(at_edge[0] - at_edge[1]) / (2 * slope))
    return np.array(aperture), np.array(output_lag), np.array(edge_lag)


def buffer_figures(folder):
    settled, loaded, tran = plots(folder, "buffer", 3)
    transfer_in = settled.scale
    transfer_out = np.real(settled["v(out)"])
    gain = float(np.interp(VCM, transfer_in, np.gradient(transfer_out, transfer_in)))
    drop = transfer_out - np.real(loaded["v(out)"])
    output_resistance = float(np.interp(VCM, transfer_in, drop)) / 20e-6
    tau = time_constant(tran.scale, tran["v(out)"], SMALL_STEP_AT + 0.2e-9, SMALL_STEP_AT + 30e-9)
    return {"transfer_in": transfer_in, "transfer_out": transfer_out, "gain": gain,
            "output_resistance": output_resistance, "tau": tau}


def step_figures(folder, vdd, walk, times, pedestal, transfer):
    """Hold node and output 8 ns after the hold edge that follows each step,
    against the DC-held node and the static transfer of the held node."""
    (tran,) = plots(folder, "steps", 1)
    time = tran.scale
    clock = falling_edges(time, tran["v(clk)"], vdd / 2)
    size = len(STEP_LEVELS)
    hold_move, held_error = np.zeros((size, size)), np.zeros((size, size))
    for start, before, after in zip(times, walk[:-1], walk[1:]):
        edge = clock[clock > start][0]
        node, output = (held_samples(time, tran[name], [edge + DELAY], 0.0)[0]
                        for name in ("v(hold_node)", "v(out)"))
        level = STEP_LEVELS[after]
        hold_move[before, after] = node - level - np.interp(level, SWITCH_LEVELS, pedestal)
        held_error[before, after] = output - np.interp(node, *transfer)
    return {"hold_move": hold_move, "held_error": held_error}


def hold_figures(folder):
    spectrum, hold, track = plots(folder, "hold", 3)

    def capacitance(plot):
        admittance = 1 / plot["v(hold_node)"][0]
        return float(admittance.imag / (2 * np.pi * plot.scale[0]))

    noise = integrated_rms(spectrum.scale, np.abs(spectrum["onoise_spectrum"]))
    return {"c_hold": capacitance(hold), "c_track": capacitance(track), "buffer_noise_vrms": noise}


def transistor_sfdr(folder, vdd):
    tran = find_plot(read_raw(folder / "track_hold.raw"), "Transient Analysis")
    time = tran.scale
    edges = hold_edges(time, tran["v(clk)"], vdd / 2, START, SAMPLES)
    held = held_samples(time, tran["v(outp)"] - tran["v(outn)"], edges, DELAY)
    return tone_metrics(held, signal_bin=SIGNAL_BIN)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    vdd, temp = float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_TEMP"))
    folder.mkdir(parents=True, exist_ok=True)
    kit_init(folder)

    # Block benches
    points = switch_input(folder)
    simulate(compose(DECKS / "switch.sp", folder, header, netlist), folder)
    switch = switch_figures(folder, vdd)

    simulate(compose(DECKS / "buffer.sp", folder, header, netlist), folder)
    buffer = buffer_figures(folder)

    simulate(compose(DECKS / "hold.sp", folder, header, netlist), folder)
    hold = hold_figures(folder)

    walk, times = staircase(folder)
    simulate(compose(DECKS / "steps.sp", folder, header, netlist), folder)
    steps = step_figures(folder, vdd, walk, times, switch["pedestal"],
                         (buffer["transfer_in"], buffer["transfer_out"]))

    # The tone's passes are read through the model and its step tables, so a
    # first set without the sampling instant and the output lag is made and
    # then completed.
    provisional = model.Parameters(
        temp_c=temp, vdd=vdd, vcm=VCM, period=PERIOD, track_time=switch["track_time"],
        open_delay=switch["open_delay"], sample_delay=DELAY, source_resistance=SOURCE_RESISTANCE,
        c_hold=hold["c_hold"], c_track=hold["c_track"], coupling=switch["coupling"],
        gain=buffer["gain"], output_resistance=buffer["output_resistance"], tau=buffer["tau"],
        buffer_noise_vrms=hold["buffer_noise_vrms"], switch_levels=SWITCH_LEVELS,
        switch_resistance=switch["switch_resistance"], pedestal=switch["pedestal"],
        aperture=np.zeros(len(SWITCH_LEVELS)), output_lag=np.zeros(len(SWITCH_LEVELS)),
        transfer_in=buffer["transfer_in"], transfer_out=buffer["transfer_out"],
        step_levels=STEP_LEVELS, hold_move=steps["hold_move"], held_error=steps["held_error"],
        sources={"switch.sp": ["track_time", "open_delay", "switch_resistance", "pedestal",
                               "aperture", "output_lag", "coupling"],
                 "buffer.sp": ["transfer_in", "transfer_out", "gain", "output_resistance", "tau"],
                 "hold.sp": ["c_hold", "c_track", "buffer_noise_vrms"],
                 "steps.sp": ["hold_move", "held_error"]})
    aperture, output_lag, edge_lag = tone_figures(switch, points, provisional)
    parameters = dataclasses.replace(provisional, aperture=aperture, output_lag=output_lag)
    model.save_parameters(parameters, folder / "model_parameters.json")

    # Transistors, as the track_hold bench takes them
    cosim = (ROOT / "logic" / "wake_sequencer_cosim.spice").read_text()
    if str(ROOT) != str(ROOT).lower():
        sys.exit(f"model: the project path {ROOT} must be lower case for d_cosim")
    (folder / "wake_sequencer_cosim.spice").write_text(cosim.replace("$ROOT", str(ROOT)))
    deck = compose(ROOT / "benches" / "track_hold.sp", folder, header, netlist)
    text = deck.read_text().replace(f".include {(ROOT / 'logic' / 'wake_sequencer_cosim.spice')}",
                                    ".include wake_sequencer_cosim.spice")
    deck.write_text(text)
    simulate(deck, folder)
    transistors = transistor_sfdr(folder, vdd)

    # Model figures
    short_clean = model.spectrum(parameters, SAMPLES, SIGNAL_BIN, noise=False)
    short = model.spectrum(parameters, SAMPLES, SIGNAL_BIN, noise=True)
    long = model.spectrum(parameters, LONG_POINTS, LONG_BIN, noise=True)
    long_clean = model.spectrum(parameters, LONG_POINTS, LONG_BIN, noise=False)

    print(f"transistor_sfdr_db = {transistors['sfdr_db']:.3f}")
    print(f"transistor_sndr_db = {transistors['sndr_db']:.3f}")
    print(f"model_sfdr_db = {short_clean['sfdr_db']:.3f}")
    print(f"model_sndr_db = {short['sndr_db']:.3f}")
    print(f"model_hd3_dbc = {short_clean['hd3_dbc']:.3f}")
    print(f"model_sfdr_4096_db = {long_clean['sfdr_db']:.3f}")
    print(f"model_sndr_4096_db = {long['sndr_db']:.3f}")
    print(f"sfdr_error_db = {abs(short_clean['sfdr_db'] - transistors['sfdr_db']):.3f}")

    # Parameters, each with the deck that gave it
    p = parameters
    full = (0, len(STEP_LEVELS) - 1)
    falling = p.gain * p.hold_move[full[::-1]] + p.held_error[full[::-1]]
    rising = p.gain * p.hold_move[full] + p.held_error[full]
    print(f"switch_resistance_ohm = {p.switch_resistance.min():.2f}  # to {p.switch_resistance.max():.2f}, switch.sp")
    print(f"pedestal_mv = {1e3 * p.pedestal.mean():.3f}  # spread {1e3 * np.ptp(p.pedestal):.3f}, switch.sp")
    print(f"aperture_ps = {1e12 * p.aperture.mean():.1f}  # spread {1e12 * np.ptp(p.aperture):.1f}, switch.sp")
    print(f"output_lag_ps = {1e12 * p.output_lag.mean():.1f}  # spread {1e12 * np.ptp(p.output_lag):.1f}, switch.sp")
    print(f"coupling_ratio = {p.coupling:.4f}  # switch.sp")
    share = -model.coupling_move(p, edge_lag.mean())
    print(f"edge_lag_ps = {1e12 * edge_lag.mean():.1f}  # switch.sp, node X behind the tone at the hold edge")
    print(f"coupling_share_ps = {1e12 * share:.1f}  # model, that lag carried into the hold node")
    print(f"track_time_ns = {1e9 * p.track_time:.3f}  # switch.sp")
    print(f"buffer_gain = {p.gain:.4f}  # buffer.sp")
    print(f"output_resistance_ohm = {p.output_resistance:.3f}  # buffer.sp")
    print(f"tau_ns = {1e9 * p.tau:.4f}  # buffer.sp")
    print(f"c_hold_pf = {1e12 * p.c_hold:.4f}  # hold.sp")
    print(f"c_track_pf = {1e12 * p.c_track:.4f}  # hold.sp")
    print(f"buffer_noise_uvrms = {1e6 * p.buffer_noise_vrms:.2f}  # hold.sp, differential")
    print(f"sampled_noise_uvrms = {1e6 * model.sampled_noise_vrms(p):.2f}  # model, differential")
    print(f"held_error_falling_mv = {1e3 * falling:.4f}  # steps.sp, full-scale step down")
    print(f"held_error_rising_mv = {1e3 * rising:.4f}  # steps.sp, full-scale step up")
    print(f"model_settle_error_mv = {1e3 * abs(falling - rising):.4f}  # model, differential full-scale step")


if __name__ == "__main__":
    main()
