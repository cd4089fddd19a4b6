# ilium-track

ilium-track is a differential track-and-hold macro for a 10-bit SAR ADC on IHP SG13G2 with the 1.2 V sg13_lv devices. It samples at 50 MS/s from one supply of 1.14 V to 1.26 V over -40 C to 125 C, sleeps in a power-down mode and wakes to a defined first good sample. Each side has a bootstrapped NMOS switch that samples onto a 1.5 pF cap_cmim hold capacitor, followed by a PMOS flipped voltage follower (FVF) that drives 1 pF of SAR DAC load. The FVF's cascode Ib source is folded: M1's drain (node Y) enters at the cascode's source, so only one VDSsat lies under M1, and the cascode's drain (node Z) is the loop's high-impedance node, where the loop is compensated. The rppd level shifter runs from the gate of M2 to node Z on a fixed copy of the reference current, and node Y is placed just above the sink's VDSsat by a replica of the cascode in the bias block, so every device of the buffer stays saturated at 1.14 V at the four sign-off corners.

Every block is transistors, the core (both switches, the twelve hold units, both buffers and the cross-coupled gate capacitors) is drawn by a Magic script, DRC-clean and LVS-matched, and every bench that holds the core simulates its extracted netlist. The input common mode is 0.30 V. SFDR, settling, loop stability, headroom, noise, wake-up and power rows are met at every corner, and SFDR and settling also with fast and typical transistors at 125 C, on the extracted core. A Python model of errors and noise takes its parameters from block benches at each corner, and the sequencer has a self-checking testbench, a reset test and a routed stock flow. The model's agreement, the crossings and the items of the design review that the next steps take up are open, listed in signoff/pending. The datasheet is doc/datasheet.rst.

## 1 Block diagram

```
                 IREF 20 uA       PD      COUNT[4:0]
                    |              |          |
              +-----v-----+ BIAS_EN +---------v--------+
              |   bias    |<--------| wake_sequencer   |---> READY
              +--+--+--+--+         +---------^--------+
         NB NC PS    |  |                     |
CLK --------+--------|--|---------------------+
            |        |  |
     +------v------+ |  |   TRACK, HOLD
     | clock_phases|-|--|-----------------+
     +-------------+ |  |                 |
                     v  v                 v
INP --100R--> [bootstrap_switch] --HP--+--> [fvf_buffer] --> OUTP (1 pF)
                                  Ch 1.5 pF
INN --100R--> [bootstrap_switch] --HN--+--> [fvf_buffer] --> OUTN (1 pF)
                                  Ch 1.5 pF
```

The cells are listed in the following table.

| Cell | File | Contents |
|---|---|---|
| bias | circuits/bias.spice | IREF pin switches, IREF through a cascode diode into the sink diode NB, cascoded shifter line PS, cascode replica on a resistor for the buffers' cascode gate NC, sleep clamps |
| clock_phases | circuits/clock_phases.spice | cross-coupled NAND pair with inverter delays, phase buffers, gated by BIAS_EN |
| bootstrap_switch | circuits/bootstrap_switch.spice | NMOS switch, 2.4 pF boost capacitor and its loop, cascoded gate discharge, 0.25 pF on the bottom plate, boosted gate brought out |
| fvf_buffer | circuits/fvf_buffer.spice | M1, M2, one sink at node Y with the folded cascode above it, rppd shifter with its source and sleep switch, 1.35 pF in series with 0.39 kohm at node Z, 3 pF across the shifter |
| track_hold_core | circuits/track_hold_core.spice, layout/track_hold_core.tcl | both switches, twelve 0.25 pF hold units, both buffers and the 20 fF cross-coupled gate capacitors, drawn |
| ilium_track | circuits/ilium_track.spice | the macro |
| wake_sequencer | logic/wake_sequencer.sv | BIAS_EN, release synchroniser, count latch, counter and READY |

## 2 Pins

The macro has the pins in the following table.

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.14 V to 1.26 V | analog and logic supply, ground and substrate |
| INP, INN | analog input | 0.30 V common mode, 0.8 Vpp differential | inputs, each driven through 100 ohm |
| OUTP, OUTN | analog output | 0.52 V to 1.00 V, the lowest and highest output at the ends of the input range over the four corners at 1.14 V and 1.26 V (headroom bench, op_bottom_x_v and op_top_x_v, schematic, CI run on commit b138202) | held outputs, 1 pF each |
| CLK | logic input | VDD | 50 MHz sample clock, high to track, hold edge on the fall |
| PD | logic input | VDD | power-down, active high, asynchronous |
| IREF | analog input | 20 uA into the pin, which sits at 0.51 V to 0.81 V (operating-point print, schematic), source compliance at or below VDD | reference current, may stay on in sleep |
| COUNT[4:0] | logic input | VDD | wake-up count in CLK cycles, floor 5 |
| READY | logic output | VDD | high from the end of the count until PD rises |

## 3 Results

The following table gives each row of the specification from the CI run on commit b138202 (`signoff run signoff/ilium_track.toml` in `make check`). The benches that hold the core (track_hold, settle, feedthrough, wake, pd_current) simulate the extracted core with bias and clock_phases as schematics, and signoff labels their rows "schematic" for that reason (signoff/pending, netlist_label). The benches that hold one buffer or one switch alone (headroom, fvf_loop, hold_noise) simulate the schematic. The corners are tt (1.2 V, 27 C), slow (ss, 1.14 V, 125 C), fast (ff, 1.26 V, -40 C) and slow_cold (ss, 1.14 V, -40 C), and the two rows at 125 C take fast and typical transistors there as well. The datasheet, doc/datasheet.rst, gives every row with its minimum, typical and maximum.

| Row | Limit | tt | Worst | Netlist | Bench | Status |
|---|---|---|---|---|---|---|
| Held SNDR, typical alone | at least 50 dB | 76.3 dB | | extracted core | track_hold | met |
| Held SNDR, every corner | at least 50 dB | 76.3 dB | 75.2 dB, slow | extracted core | track_hold | met |
| SFDR at 24.21875 MHz | at least 62 dB | 76.3 dB | 75.2 dB, slow | extracted core | track_hold | met |
| SFDR, fast transistors at 125 C | at least 62 dB | | 62.5 dB, ff, 1.26 V, 125 C | extracted core | track_hold | met |
| SFDR, five mismatch samples | at least 62 dB | | 76.3 dB (least) | extracted core | track_hold | met |
| Settling 8 ns after the hold edge, step 0.5 ns into the track phase | at most 0.4 mV | 0.106 mV | 0.285 mV, fast | extracted core | settle | met |
| Settling, step 0.5 ns into the track phase, fast and typical transistors at 125 C and 1.26 V | at most 0.4 mV | 0.189 mV (tt, 125 C) | 0.282 mV, ff, 125 C | extracted core | settle | met |
| Saturation margin, 1.14 V and 1.26 V | at least 0 mV | 25.2 mV at 1.14 V | 7.9 mV, slow 1.14 V | schematic | headroom | met |
| FVF phase margin | at least 55 deg | 60.5 deg | 57.8 deg, fast | schematic | fvf_loop | met |
| Hold-mode noise at 125 C | at most 250 uV | 225.8 uV | 238.7 uV, fast | schematic | hold_noise | met |
| Wake-up time | at most 200 ns | 177.8 ns | 177.8 ns | extracted core | wake | met |
| First sample after READY | at most 0.4 mV | 0.003 mV | 0.045 mV, slow | extracted core | wake | met |
| Power-down current | at most 4 uA | | 3.08 uA, fast at 125 C | extracted core | pd_current | met |
| Active current | at most 1.0 mA | 0.843 mA | | extracted core | track_hold | met |
| Model against transistors | at most 3 dB | 1.32 dB | 2.53 dB, slow | model | model | met |
| Sequencer testbench, reset test | no failure, no unknown output | 0 failures, 0 unknown | | RTL | sequencer | met |
| Sequencer flow, slow and fast | no violation, no negative slack | 0 violations, 11.46 ns setup, 0.140 ns hold | | routed | flow | met |
| SFDR, stretch | at least 68 dB | 76.3 dB | 75.2 dB, slow | extracted core | track_hold | met (stretch) |
| Hold-mode feedthrough, stretch | at most -66 dBc | -43.6 dBc | -42.9 dBc, fast | extracted core | feedthrough | not met (stretch) |

In that run `signoff run signoff/ilium_track.toml` ends SIGNOFF PASS, and `signoff run signoff/track_hold_core.toml` ends SIGNOFF OPEN on the core's own settling row. The model bench runs its own whole-macro transistor run on the schematic cells, and the model is rebuilt from its equations in a later step. The drawn core (`signoff run signoff/track_hold_core.toml` in the same run) has zero DRC errors and an LVS match, and its own settling row is open only because bias and clock_phases are not drawn. Its area is 52,848 um2. The fold, its budgets and its attempts are recorded in doc/design_notes.rst, section 11.

The open items of signoff/pending are listed in the following table with their figures from the same run, unless the item names another.

| Item | Figure and reason |
|---|---|
| track_hold_core settling | met in figure (0.285 mV at fast), open because bias and clock_phases around the core are schematics |
| crossing_headroom | the sink at node Y inside triode at 125 C and 1.14 V with low R and C: -19.8 mV at ss (crossings record of design notes, section 11.6) and -5 mV at ff (design review H2) |
| switch_leak_bottom, switch_sleep_paths | design review F7 and F8; the held output droops by about 11 uV/ns through the open switch at ff, 125 C and 1.26 V |
| feedthrough_extracted | -43.6 dBc at tt on the extracted core, against the -66 dBc stretch aim |
| m1_interdigitation | M1 of each side drawn in its own row and well |
| model_rebuild | the model is rebuilt from its equations, with benches of the switch alone and the buffer alone, in a later step |
| settling_step_position | a step 3 ns into the track phase reads 0.56 mV at slow (schematic hand run, design notes, section 11.8), and the bench does not print the acquisition time |
| netlist_label | tool: signoff labels benches with schematic bias and clocks "schematic" |

The held spectrum at tt on the extracted core is shown below (track_hold bench of the same run).

![Held spectrum at tt](doc/img/spectrum_tt.png)

The drawn core is shown below (`make layout-image`).

![Core layout](doc/img/layout_core.png)

## 4 Use

The project needs these tools on the machine: `signoff` (the project's sign-off, installed with the machine image), ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, GNU make and Python 3 with its venv module. The Python packages (numpy, scipy, matplotlib, klayout and pytest) are installed by make into a virtual environment under build/venv, which every Python step runs from. `signoff run` prints one verdict on its last line, and only SIGNOFF PASS is signed off. While rows stand in signoff/pending it prints SIGNOFF OPEN.

The main job makes the virtual environment and installs the Python packages into it, builds the sequencer views and the core's GDS, runs the whole macro at the typical corner and writes its held spectrum to build/spectrum_tt.png:

    make typical

The tests, which CI runs through .ci/run, make the same environment, build the sequencer views and the core's GDS, run `signoff run` on signoff/ilium_track.toml and signoff/track_hold_core.toml, measure the latch-up and wide-metal rules on the GDS with scripts/layout_rules.py, print the pending list and run pytest:

    make check

`make records` remakes the figures of doc/design_notes.rst, `make crossings` and `make static` run the records of its sections 6 and 11.6 outside CI, `make model-records` runs the model bench at every corner and writes the model's sweeps over frequency and amplitude and its 4096-point spectra (doc/model_records.rst and three plots), `make layout-image` redraws doc/img/layout_core.png, and `signoff sim signoff/ilium_track.toml BENCH --corner tt` runs one bench while designing. `python3 scripts/datasheet_tables.py --run NAME --config VALUES LIMITS [--config VALUES LIMITS]` writes doc/datasheet_tables.rst from the values.csv files of a run, each with its configuration, whose included limits file it reads too.

## 5 Documents

| Document | Contents |
|---|---|
| doc/datasheet.rst | the macro's datasheet, every figure with its source and run |
| doc/model_records.rst | the model's SFDR and SNDR against frequency and amplitude at every corner (generated) |
| doc/design_review.rst | faults found in the plan, the first cut and the corner changes, with their fixes and the bench that covers each |
| doc/design_notes.rst | design failures with cause and fix, the headroom budget, the recorded attempts, crossings, static transfer, the model and the sequencer's flow |
| logic/README.md | the sequencer's timing, views, testbenches and flow |
| signoff/pending | every row, cell and fault not met or not built yet, with its reason |
