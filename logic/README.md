# Wake-up sequencer

## 1 Design

The wake-up sequencer brings the macro out of power-down to a defined first sample. BIAS_EN is the inverse of PD without any register, so the bias clamps release as soon as PD falls. A high PD clears every flip-flop at once. After PD falls, a two-stage synchroniser on the rising CLK edge releases a 5-bit counter, COUNT is latched at the release, and READY rises once the counter has reached the larger of the latched COUNT and the parameter FLOOR. The compare is greater-or-equal and the counter saturates at 31, so a late change of COUNT can neither advance READY nor hold it back. READY stays high until PD rises again.

## 2 Ports

The subcircuit and the module have the pins in the following table.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | logic supply (SPICE views only) |
| CLK | input | sample clock, rising edge active |
| PD | input | power-down, active high, asynchronous clear |
| COUNT[4:0] | input | wake-up count in CLK cycles, sampled once at the release |
| READY | output | high from the end of the count until PD rises |
| BIAS_EN | output | inverse of PD, enables the bias and the clock phases |

## 3 Timing

Edges are numbered from edge 0, the first rising CLK edge at which the first synchroniser stage samples PD low. COUNT is sampled on edge 1, and READY rises on edge N + 2, where N = max(COUNT, FLOOR). PD to READY therefore lies between (N + 2) and (N + 3) CLK periods plus the clock-to-output delay. A PD edge close to a CLK edge can leave the first stage metastable, so that edge 0 is either that edge or the next one.

The following table gives the edge for the default FLOOR of 5 and a 50 MHz clock.

| COUNT | N | READY on edge | Edge 0 to READY |
|---|---|---|---|
| 0 to 5 | 5 | 7 | 140 ns |
| 6 | 6 | 8 | 160 ns |
| 7 | 7 | 9 | 180 ns |
| 31 | 31 | 33 | 660 ns |

## 4 Views

The sequencer has the views in the following table. SEQUENCER_FLOOR (default 5) sets FLOOR in both built views, and the make targets are in logic/logic.mk.

| File | View | Target |
|---|---|---|
| logic/wake_sequencer.sv | RTL | |
| logic/wake_sequencer_cosim.sv | wrapper with one input and one output vector for d_cosim | |
| logic/wake_sequencer_cosim.spice | subcircuit of bridges around the Icarus model | |
| build/logic/wake_sequencer_cosim.vvp | compiled Icarus model | cosim |
| build/logic/wake_sequencer_mapped.v | netlist mapped to sg13g2_stdcell on the typical Liberty | cells |
| build/logic/wake_sequencer_cells.spice | subcircuit of kit standard cells | cells |

## 5 Co-simulation view

The long transients use the Icarus model through d_cosim, with the bridge settings in the following table. The deck must define the parameter vdd.

| Setting | Value |
|---|---|
| Input threshold, relative to VSS | vdd/2, with no unknown band |
| Input bridge delay | 10 ps |
| Model output delay | 100 ps |
| Output levels | 0 and vdd |
| Output rise and fall time | 100 ps |

The threshold has no unknown band because a 0 to x to 1 sequence on CLK would count as two rising edges in Icarus. The model file is named as $ROOT/build/logic/wake_sequencer_cosim.vvp, and $ROOT is replaced with the project root when the bench runs. A deck run by hand must give the absolute path instead, in lower case only, because ngspice lowers the case of sim_args.

PD should be high when the run starts. The Icarus flip-flops start unknown and are cleared by the rise of PD at time zero, or by a CLK edge while PD is high.

## 6 Kit-cell view

The power-down bench carries the sequencer as kit standard-cell transistors so that its leakage is counted. The generated subcircuit holds only cell instances, with the pins in the order of the kit's subcircuits and with VDD and VSS, and a tie cell for each constant. It does not include the kit's cells.

A deck run by hand includes the kit's sg13g2_stdcell.spice by its full path. The sign-off tool drops that include and supplies every sg13g2 subcircuit that the deck reaches through its instances, so the wake_sequencer instance must be reached from the deck, and wake_sequencer must not be a listed cell. The file is built by the cells target, which must run before the bench.

## 7 Testbenches

The RTL is verified in Icarus Verilog by the two testbenches in the following table. Both must report zero.

| File | Top module | Figure |
|---|---|---|
| logic/tb/wake_sequencer_tb.sv | wake_sequencer_tb | failures |
| logic/tb/wake_sequencer_reset_tb.sv | wake_sequencer_reset_tb | reset_unknown_outputs |

They are compiled and run by benches/sequencer.py, the command of the sign-off bench sequencer, which `make sequencer-test` also starts. The script writes the compiled images and the logs to $SIGNOFF_DIR, or to a new temporary folder when it is run by hand, and prints the two figures. It exits non-zero and prints no figure when a tool is missing, a compile or run fails, or a figure line is missing or unreadable.

### 7.1 Timing testbench

The timing testbench carries its own model of section 3. The model numbers the edges from the PD fall, latches COUNT on edge 1 and gives the edge on which READY must rise. READY is compared with the model 1 ps after every rising CLK edge, so a READY that rises early or late, or falls while PD is low, is a failure. The testbench also checks that READY changes only on a CLK edge while PD is low or as PD rises, that READY is low 1 ps after PD rises, and that BIAS_EN is the inverse of PD at every edge and 1 ps after every PD change.

A PD fall up to 100 ps before an edge may be missed by the first stage, so in that case READY may rise on the expected edge or one edge later. Every other case must be exact. The stimulus is given in the following table.

| Group | Cases |
|---|---|
| Release | every COUNT from 0 to 31 with PD falling 10, 7 and 3 ns, and 5, 2 and 1 ps, before an edge, on the edge, and 1, 2 and 5 ps, and 3 and 7 ns, after it |
| COUNT change | COUNT raised or lowered between edge 0 and edge 1 and at several edges after edge 1, 1 ps or half a period after the edge |
| PD pulse in the count | pulses of 3 ps to 40 ns, with the falls at the phases of the release group, and one across the edge on which READY would rise |
| PD pulse with READY high | pulses of 3 ps to 25 ns, some across an edge |

Each failed check prints a line that starts with FAIL and gives the time, the case and the check, and the last line is `failures = N`. The testbench uses the default FLOOR. Another floor can be run by hand with `iverilog -P wake_sequencer_tb.FLOOR=...`.

The planted fault tests/faults/ready_early.patch makes READY rise one edge early and must give failures above zero.

### 7.2 Reset test

The reset test starts with every register of the sequencer unknown, as Icarus leaves them, with CLK and COUNT driven and PD low. PD is asserted before the first rising CLK edge, so only the asynchronous clear can set the registers. The output bits that are x or z are counted 1 ps after PD rises and again after three CLK edges with PD high, and the total is printed as reset_unknown_outputs. If the READY flip-flop had lost its asynchronous clear, READY would still be unknown at the first count.

If READY is already known before PD is asserted, a register has been initialised in simulation and the test cannot show a missing clear. The test then prints no figure, so the bench fails.

## 8 Physical flow

The sequencer is placed and routed by the stock OpenROAD-flow-scripts flow of the kit in $FLOW_HOME, on the ihp-sg13g2 platform with the sg13g2_stdcell cells, from the RTL to a routed 6_final.odb and 6_final.gds. The design settings are in logic/flow/config.mk and the constraints in logic/flow/constraint.sdc. The flow's Yosys reads the SystemVerilog source directly, keeps the default FLOOR of 5 and maps onto the typical Liberty. Setup and hold are then repaired at the slow and fast corners together, with the Liberty files in the following table.

| Corner | Liberty |
|---|---|
| slow | sg13g2_stdcell_slow_1p08V_125C.lib |
| fast | sg13g2_stdcell_fast_1p32V_m40C.lib |

The constraints are given in the following table. PD clears the registers asynchronously and its release passes the synchroniser, so it is bounded in delay only and has no removal or hold check.

| Item | Value |
|---|---|
| CLK | 20 ns (50 MHz), propagated after clock tree synthesis |
| Clock uncertainty | 0.2 ns setup, 0.05 ns hold |
| COUNT and PD input delay | 0.1 ns minimum, 4 ns maximum, driven by sg13g2_buf_4 |
| READY and BIAS_EN output delay | 0 ns minimum, 4 ns maximum, 10 fF load |
| PD to the clear pins and BIAS_EN | 20 ns maximum, without clock latency |
| Derate | 0.95 early and 1.05 late, on cell and net delays |

The flow settings that differ from the platform's are listed in the following table.

| Variable | Value | Reason |
|---|---|---|
| CORNERS | slow fast | repair at both corners |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.1 ns | margin over the final timing |
| CTS_CLUSTER_SIZE | 8 | the Liberty fanout limit of 8 also binds the clock nets |
| CTS_BUF_DISTANCE | 100 µm | buffering of the clock root |
| FILL_CELLS | sg13g2_fill_1 sg13g2_fill_2 | decap cells are left out |
| CORE_UTILIZATION | 30 % | |
| NUM_CORES | 2 | |

To run the flow by hand, call `logic/flow/run.sh` from the project root. The results, logs and reports go to build/flow, or to the folder given as the first argument, which must lie outside /opt. Nothing is written into $FLOW_HOME. The run takes about two minutes.

### 8.1 Flow bench

The sign-off bench flow runs benches/flow.py. The script removes any earlier run in $SIGNOFF_DIR/flow (build/flow by hand), runs the flow there to the end and reads the detailed router's violation count from 5_2_route.json. The flow's final report gives one slack over both corners, so each corner is timed again on 6_final.odb and 6_final.spef, in an OpenSTA session of its own with that corner's Liberty and constraint.sdc. The figures in the following table are printed.

| Figure | Value printed | Limit |
|---|---|---|
| route_violations | detailedroute__route__drc_errors after detailed routing | at most 0 |
| setup_slack_ns | worst setup slack of the slow and fast corners, derated | at least 0 |
| hold_slack_ns | worst hold slack of the slow and fast corners, derated | at least 0 |

The setup figure is normally set by the PD bound to BIAS_EN, and the hold figure by a register path at the fast corner. The script exits non-zero and prints no figure when the flow fails or times out, when a final file is missing, or when a slack or count cannot be read.
