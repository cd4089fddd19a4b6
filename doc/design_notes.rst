.. ==============================================================================
.. design_notes.rst   design failures, their causes and fixes, and records
.. ==============================================================================

========================
ilium-track design notes
========================

1 Scope
=======

The macro is transistors throughout, with the sequencer RTL co-simulated in
Icarus, and the core is drawn and extracted. The notes of section 3.1 to 3.10
and section 5 come from the first cut, on the schematic, as
``signoff run signoff/ilium_track.toml`` or the hand runs they name. Sections
3.11 onward, 4, 6 and 7 come from the corner work, and each figure names its
bench, its corner and whether the core was schematic or extracted. Sections
3.14, 3.15, 8 and 9 cover the model, the sequencer's testbench and its flow, with figures
from the model, sequencer and flow benches of the whole run in CI. Sections
3.16 to 3.21 and 10 record the stacked buffer rework. Sections 3.22 to 3.30
and 11 cover the folded cascode that replaced it, and the figures of
sections 2, 4 and 7.1 were taken again from the folded design.

2 Operating point
=================

2.1 Input common mode
---------------------

The input common mode is 0.30 V, so each input swings from 0.10 V to 0.50 V
for the full scale of 0.8 Vpp differential. The window is bounded at the
bottom by M1's drain-source margin at ff and 125 C, where node X sits lowest,
and at the top by M2's at ss, -40 C and 1.14 V, where node X sits highest
(section 11.3). M1's VSG moves by 0.18 V between those two corners, so the
common mode shares what is left between them. The first cut sat at 0.34 V and
the stacked buffers of sections 6 and 10 at 0.24 V.

2.2 Node Y and the shifter
--------------------------

Node Y, M1's drain, is the source of the folded cascode, so its level is set
by the cascode's gate NC. The bias block makes NC with a diode that matches
the buffers' cascodes in density and length, standing on a 7 kohm rppd that
carries 25 uA, a quarter of the shifter line's 100 uA, so node Y sits at 0.146 V to
0.174 V at every corner, just above the VDSsat of the sink at 125 C
(headroom bench, schematic, section 11.3). The shifter's 1.6 kohm carries the
100 uA of the shifter source, a fixed copy of IREF, so node Z sits about
0.16 V below node G and the cascode keeps its margin at ss, -40 C, where
node G is lowest.

M1 carries the sink's 350 uA less the shifter source's 100 uA. Over the
corners that is 195 uA to 254 uA (headroom bench), because the sink runs at
node Y's VDS and its mirror unit at the VGS of NB, which falls from 0.34 V at
ss, -40 C to 0.15 V at ff, 125 C. The shifter source is cascoded against the
mirror unit's own VDS, so it stays within 2 % of 100 uA.

3 Design failures
=================

3.1 Reference switch could not pass IREF at ss, -40 C
-----------------------------------------------------

Cause: the first IREF pin switches were NMOS with the gate at VDD. The
reference node sits near 0.5 V, so at ss, -40 C and 1.14 V they had almost no
overdrive. The ideal bench source then forced the pin far above VDD and only
163 uA of the 250 uA reached M1.

Fix: two PMOS switches in series, gates at the inverted enable, pass the pin
current with the gate at VSS.

3.2 Short mirrors in the shifter path
-------------------------------------

Cause: M2 and the replica's top diode were first drawn at L = 0.13 um, and the
shifter current was mirrored from that diode. The copies sat at far larger VDS
than the diode, so the source into node G carried 252 uA and the sink out of
node Y 185 uA at tt. M1 was left with 172 uA and node Y fell to 0.16 V.

Fix: M2 and the replica diode at L = 0.5 um, the copy cascoded from the
replica's lower node, and the sink diode cascoded like the sinks it feeds.
Source and sink now match within 0.1 %.

3.3 Hold node moved by gate current in the loop bench
-----------------------------------------------------

Cause: the loop bench first set the floating hold node through 1 Gohm. About
130 pA of gate current through M1 moved it by 130 mV.

Fix: 10 Mohm, which moves it by about 1 mV. Its pole at 10 kHz is far below
the band of interest.

3.4 Sign of the current-injection ratio
---------------------------------------

Cause: the first loop-gain calculation took the return current out of the
injection node instead of into it. The loop gain then rose again above
100 MHz, which no real loop does.

Fix: both currents are taken in the direction of signal flow, as the docstring
of ilium.loop.middlebrook states. The loop gain now falls monotonically past
1 GHz (figure in section 4.3).

3.5 Compensation and linearity
------------------------------

With the shifter of 2.5 kohm, compensation of 2 pF gave 48 degrees at ff. 4 pF
gives the margins of section 4.3. A larger capacitor did not help the
spectrum: at 0.28 V common mode, hand runs of the track_hold bench at tt gave
41.2 dB with 2 pF, 45.1 dB with 3 pF, 50.1 dB with 4 pF, 51.7 dB with 6 pF and
50.4 dB with 8 pF. The limit is the buffer's recovery from the step that
starts each track phase, not the small-signal loop.

3.6 Power-down current through the shifter
------------------------------------------

Cause: in sleep the clamp holds node G at VDD, and the shifter resistor
carried that to node Y. The cascoded sinks below node Y then saw the whole
supply and leaked 3.4 uA and 1.9 uA on each side. The pd_current bench read
12.97 uA at fast, 125 C.

Fix: an NMOS switch in series with the shifter opens in sleep, with a dummy of
an eighth of its width in the replica string, so the shift is unchanged. The
replica's lower end has two series switches, so that every static path holds
two off devices. The pd_current bench now reads 3.03 uA (section 4.2).

3.7 Two co-simulated sequencers in one run
------------------------------------------

Cause: the wake bench first held two macros, one for each PD phase. ngspice
loads one Icarus model per run, and the second instance received no inputs.

Fix: one macro, and PD falls twice, 0.2 ns before a rising CLK edge and,
after a second sleep, 0.2 ns after one.

3.8 Feedthrough bench never sampled
-----------------------------------

Cause: with CLK low from the start, the hold nodes were never tracked and the
buffers ran into the rail. The bench reported -164 dBc from a dead output.

Fix: seven clock periods set the hold nodes before CLK stops. The recorded
output now sits at 0.94 V and 0.61 V, and the feedthrough is -111 dBc at tt.

3.9 Headroom judged on the closing step
---------------------------------------

Cause: the tracking transient was first judged from 3 ns after the switch
closed, so the step onto the tracking input read -306 mV for M1.

Fix: the last full period of the input is judged, as continuous tracking.

3.10 Inline comments on element lines
-------------------------------------

ngspice stops with "unknown parameter (*)" on a ``*`` comment at the end of an
element line. The reasons beside devices use ``$``.

3.11 Noise rose when the sink cascodes went
-------------------------------------------

Cause: without the cascodes the loop gain at node Y fell from about 40 dB to
about 22 dB, and the hold_noise bench at fast and 125 C read 261.6 uV, over
the 250 uV limit. A per-device .noise print of the same deck ranked M2, M1 and
the shifter source (16 % of the power) first.

Fix: the shifter source is 64 um / 2 um instead of 128 um / 1 um, with its
bias diode to match. Its transconductance halves and the bench reads 234.8 uV
(buffer 213.1 uV, sampled kT/C 98.8 uV).

3.12 Slow shifter-source bias after wake-up
-------------------------------------------

Cause: the longer shifter source left its gate node PS on a diode of half the
transconductance, with about 4 pF of gates on it. The held output crept by
10 mV over 200 ns after PD fell, and the wake bench read 0.747 mV for the
first sample at slow_cold, over the 0.4 mV limit. With uncascoded sinks a
slow shift current moves M1's current, and so VSG1, directly.

Fix: the diode has two fingers at twice the current (mirror ratio four), so
the node is twice as fast. The wake bench reads 0.034 mV at slow_cold.

3.13 Bottom plate below ground at the hold edge
-----------------------------------------------

Cause: at the lower common mode the bottom plate of the boost capacitor starts
from 0.04 V. While the switch gate is discharged, the floating boost capacitor
takes charge from the falling gate node and both plates drop by about 0.35 V,
so the bottom plate reaches -0.32 V and the pass-gate pull-down sees 1.57 V
across drain and source at fast (track_hold bench, switch_vds_max_v). A
three times wider lift device made it worse (-0.38 V, 1.63 V), because the
pass device then opened earlier and left both plates floating for longer.

Fix: a 0.25 pF cap_cmim from the bottom plate to VSS takes up that charge.
The track_hold bench at fast then reads 1.378 V as the largest drain-source
voltage of the switch devices (the refill pull-up), with the SFDR unchanged
at 59.5 dB.

3.14 Model noise counted from one buffer
----------------------------------------

Cause: the first hold deck of the model bench held one side in hold and took
the differential buffer noise as the square root of two times that side's
.noise. The shared bias's noise is common to both sides and cancels in the
core, so the model's sampled noise read 265 uV at tt (model bench, schematic
cells, commit 7084068), against 225 uV from the hold_noise bench at 125 C.

Fix: hold.sp holds both sides and takes .noise of the differential output.
The model then reads 198.7 uV at tt and 212.0 uV at slow, where the
hold_noise bench also reads 212.0 uV (CI run on commit 3bbfa5a).

3.15 Model stimulus moved before the sample
-------------------------------------------

Cause: the first steps deck changed the input 4.45 ns after each hold edge,
and the first switch deck brought each ramp back to its level 1.45 ns before
the sampling instant, so an input change fell inside the hold phase that was
being measured. Moving both changes after the sampling instant changed the
full-scale held error at tt from 2.9244 mV to 2.9238 mV (model bench, one
side driven at the time), so the open switch's feedthrough was not the cause
of that error. The later cause is in section 8.2.

Fix: every change of the model benches' inputs now falls between the
sampling instant and the next track phase.

3.16 Pedestal that remembers the last sample
--------------------------------------------

Cause: in hold the switch gate sits at VSS, and its overlap to the hold node
holds a charge set by the value held last. The boost capacitor shares that
charge at the next track start, so the boosted gate, and with it the next
pedestal, depends on the last held value. Two switches alone, one stepped from
0.04 V to 0.44 V and one held at 0.44 V, ended the track phase with gates
12.9 mV apart (hand run at tt with a 1.2 pF boost capacitor). The settle bench
read about 0.8 mV against its long-track reference from this alone, whatever
the buffer did.

Fix: the boost capacitor is 2.4 pF, which halves the memory, and a 10 fF
capacitor from each switch gate to the other side's hold node takes the
opposite charge in the differential output. On the schematic the settle bench
at fast went from 0.55 mV to 0.38 mV with 10 fF and to 0.31 mV with 15 fF,
which cost 1.3 dB of SFDR there, and 6 fF gave 0.23 mV against 62.9 dB of
SFDR once the cascode was narrowed (hand runs on working copies). On the
extracted core 6 fF read 0.421 mV at fast (whole run on commit da047e7), and
10 fF 0.333 mV with 63.6 dB of SFDR (``signoff sim`` at fast on the extracted
core), because the drawn gate wiring adds to the overlap. A 3.6 pF boost
capacitor would take the switch gate over 1.65 V above VSS at fast.

3.17 Loop and noise benches never in track
-------------------------------------------

Cause: fvf_loop and hold_noise set their track-mode clock levels with
``$&vdd`` after an ac or noise run, when that vector holds node vdd's ac
value, zero. The track cases of fvf_loop and the tracking capacitance of
hold_noise were taken with both switches off.

Fix: both decks, and the model's hold deck, read the level from the supply
source's dc value. At fast the hold_noise bench's tracking capacitance rose
from 1.97 pF to 2.11 pF and its noise from 236.3 uV to 237.7 uV (schematic,
signoff sim).

3.18 Mirror fingers of unequal width
------------------------------------

Cause: the first wide Ib sink had 8 um fingers against the reference unit's
16 um fingers, and the shifter sink 13 um against 26 um. Narrow-width effects
made the mirrors lose 25 %, so M1 carried 156 uA instead of about 270 uA at tt
and the headroom figures of that run were wrong.

Fix: every mirror unit has the finger width of the devices it feeds (8 um for
the Ib sink, 13 um for the shifter sink).

3.19 Decoupled bias gates stalled the start-up
----------------------------------------------

Cause: a first cut of the rework put 0.5 pF on NB, NC, NS and PS at each
buffer. At slow_cold the replica current that charges NS and PS is a few
microamperes, and node Y was still 150 mV above its operating point and
falling 180 ns after PD fell, so the settle bench read 41 mV.

Fix: the capacitors were removed. The cascode holds node Y off the sink gates,
so the Miller path of the uncascoded design is gone without them.

3.20 Wide M2 in weak inversion cost SFDR
----------------------------------------

Cause: M2 was widened from 200 um to 300 um for more margin at the top of the
range. In weak inversion its transconductance follows the current that
charges the load while tracking, and the loop's delay then varies with the
slope of the input. The held spectrum at tt fell from 60.0 dB to 54.6 dB
(track_hold, schematic, hand runs on a working copy).

Fix: M2 stays at 200 um and 0.5 um.

3.21 Loop post stopped at the hot crossings
-------------------------------------------

Cause: the shifter doublet of the fvf_loop post took the gain from node Y to
node G as 1 at low frequency. At the hot crossings the shifter source sits
near triode and that gain is 0.79 at ff, 125 C and 1.14 V, so the post raised
an error and the phase-margin row of those crossings gave no value (make
crossings on commit c74da9c).

Fix: the doublet is measured against its own low-frequency gain, which the
post prints as shifter_dc_gain.

3.22 Loop gain lost at 125 C with fast and typical transistors
--------------------------------------------------------------

Cause: in the stacked buffer the Ib sink's cascode stood between node Y and
the sinks, so two NMOS VDSsats of about 0.15 V each at 125 C had to fit
below M1's drain. At ff and 125 C node X sits at 0.40 V at the bottom of the
range, node Y was held at 0.13 V, and the cascode and the sinks ran 0.16 V
to 0.20 V into triode (headroom -156 mV at 1.14 V and -201 mV at 1.26 V).
The buffer worked as a bare source follower: the DC loop gain was 10 dB at
tt and 125 C, and at ff and 125 C the fvf_loop post found no loop to measure.
The settle bench read 0.64 mV at ff, 125 C, 1.26 V and 1.23 mV at tt, 125 C,
1.26 V, and the held spectrum 58.2 dB at ff, 125 C, 1.26 V, on the extracted
core (``signoff sim`` with ``--at temp=125``, and ``--at vdd=1.26`` for
settle, on commit 8cf6042). The four sign-off corners put fast transistors
only at -40 C and typical ones only at 27 C, and the crossings record had
never run the held spectrum, so no row saw it.

Fix: the cascode is folded (section 11). M1's drain enters at the cascode's
source, so one VDSsat lies under M1, and the cascode and the sink stay
saturated at every sign-off corner. The rows sfdr_hot and settling_hot hold
fast and typical transistors at 125 C in the sign-off configuration, and the
crossings record runs the held spectrum and tt at 125 C at both supplies.

3.23 Droop counted as settling at 125 C
---------------------------------------

Cause: at ff and 125 C the open switch leaks about 50 nA out of the hold
node at the bottom of the range, so the held output drifts by about
36 uV/ns. The settle bench took its final value 52 ns after the sampling
instant and counted 1.9 mV of droop as settling error (first folded cut,
settle at fast with ``--at temp=125 --at vdd=1.26``, schematic).

Fix: the final value is a line fitted to the held output from 30 ns to 60 ns
after the hold edge and carried back to the sampling instant, and the bench
prints the drift as settle_up_droop_uv_per_ns and settle_down_droop_uv_per_ns.
The droop itself stays listed in signoff/pending (switch_leak_bottom).

3.24 Series resistor rang the output after a step
-------------------------------------------------

Cause: the compensation's series rppd was first 0.78 kohm. A full-scale step
cuts the cascode off or drives it with the sink's whole current, so the
cascode's current changes by about 250 uA at once, and the resistor's drop
moves node Z, and node G through the bypass, by about 0.2 V before the
capacitor can answer. The output overshot by 70 mV and rang with a 3 ns
period, and the settle bench read 0.69 mV at tt (schematic, common mode
0.24 V).

Fix: 0.39 kohm in series with 1.35 pF. With M1 at L = 0.3 um, which moves the
node-X pole up, the loop keeps 59 degrees at fast, and the overshoot falls to
about 50 mV without the ring (section 4.1).

3.25 Switch memory left alone on the extracted core
---------------------------------------------------

Cause: the folded buffer has no slow tail at node Y, so the switch's memory of
the last sample (design review, D33) is no longer cancelled. On the extracted
core the gate wiring adds to the switch's overlap, and with 10 fF
cross-coupled capacitors both hold nodes stepped by about 0.22 mV in
opposite directions at the hold edge at fast, while node X had settled to
within 0.03 mV. The settle bench read 0.489 mV at fast and at ff, 125 C,
1.26 V (extracted core, ``signoff sim``).

Fix: 20 fF cross-coupled capacitors, sized on the extracted core. Settling
reads 0.313 mV at fast and 0.319 mV at ff, 125 C, 1.26 V, where 15 fF gave
0.386 mV and 0.388 mV (extracted core, ``signoff sim``). SFDR at fast reads
75.2 dB against 75.9 dB with 10 fF, and at ff and 125 C 62.5 dB against
63.8 dB.

3.26 First wake after a supply ramp
-----------------------------------

Cause: in sleep the buffer's output and nodes Y and Z have no DC path, so
they keep whatever level the last event left. A long sleep brings them near
0 V, the state from which the wake bench used to start, but after a 10 ns
supply ramp with PD high they sit at 0.76 V, 0.76 V and 0.77 V (extracted
core, slow_cold). At wake-up node Y falls as the sinks turn on. Through the
sinks' gate-drain capacitance it holds NB back for about 20 ns, and through
the cascodes' it drives NC to -0.14 V. NC is pulled up only by a copy of PS,
and PS fell at the 25 uA of the shifter line with 2.2 pF on it, so the loop
closed 135 ns after PD. The wake bench now starts from that ramp and lets PD
fall 1 ns before a rising CLK edge, so READY comes 141 ns after PD and the
first sample at 159 ns. It read 1.02 mV at slow_cold on the extracted core
(0.040 mV on the schematic core, ``signoff sim`` of the new deck on the
bias block of commit 4c27ff1).

The bias nodes of the wake-up at slow_cold are given in the following
table, from an AC run of the macro at its operating point with a test
current into each node in turn (diagnostic, schematic). The time is the
node's swing at its charging current and full capacitance; below threshold
NB moves two to three times faster.

=====  =======  =========  =========  =====================  ============  ========
Node   C (pF)   R (kohm)   Pole       Charged by             Swing (V)     Time
=====  =======  =========  =========  =====================  ============  ========
NB     5.0      1.89       16.7 MHz   IREF, 20 uA            0 to 0.34     85 ns
PS     2.2      5.05       14.4 MHz   shifter line, 25 uA    1.14 to 0.47  59 ns
PS     3.3      1.26       38.4 MHz   shifter line, 100 uA   1.14 to 0.47  22 ns
NC     0.16     10.2       97 MHz     PS copy, 25 uA         0 to 0.59     4 ns
=====  =======  =========  =========  =====================  ============  ========

NB and then PS set the miss: NC and the loop are fast once PS has fallen.
The attempts, each on the ramp case at slow_cold, were these.

1. Sleep clamps that hold node Y at VSS and node Z at VSS or, with node G,
   at VDD: 0.019 mV and 0.009 mV (schematic core). Each clamp leaves a sleep
   path through one off device, M2 or the cascode, and the power-down
   current at fast and 125 C rose from 2.98 uA to 8.21 uA, over its 4 uA
   limit (pd_current, schematic core). Left out.
2. The shifter line at 50 uA, its diode half a shifter source: 0.067 mV
   (extracted core).
3. The shifter line at 100 uA, its diode the size of one shifter source, so
   the PS pole moves from 14.4 MHz to 38.4 MHz: 0.023 mV, with the loop
   closed about 113 ns after PD (extracted core).

Attempts 2 and 3 change one current and count as one idea.

Fix: attempt 3. PS keeps its level, since the diode keeps its density, and
the NC branch keeps its 25 uA as a quarter of the diode. The macro draws
75 uA more. After a sleep that follows the active state node Y sits at
0.39 V to 0.48 V, below its level after the ramp, so the ramp is the worst
state found. The wake bench on the extracted core reads 0.0028 mV at tt,
0.045 mV at slow, 0.011 mV at fast and 0.023 mV at slow_cold for the first
sample after the ramp, with the wake time at 177.8 ns at every corner, and
the power-down current at fast and 125 C reads 3.08 uA (``signoff sim`` on
commit 4fa7040).

3.27 Step tables held the walk's previous step
----------------------------------------------

Cause: the steps deck walked every ordered pair of nine levels with one
level a period, so each entry of the step tables also held what the walk's
previous step left one period later. The folded cascode's recovery from a
full-scale step leaves 0.16 mV to 0.18 mV of held error there, alike for
both signs of the step (diagnostic copy of the deck at tt with each level
held for two periods, schematic). The walk gives an entry and its mirrored
entry different previous steps, so the tables took level-dependent errors
that the model applies to both sides alike, while the transistors' tails,
alike on both sides, cancel in the difference. With no step the held error
read 0.104 mV to -0.089 mV across the range at tt, against a near-constant
0.10 mV with settled levels. The model read 3.81 dB off the transistors at
tt on the 25 uA shifter line (CI run on commit 99eb1e7) and 1.87 dB on the
100 uA line, with 3.29 dB at slow.

Fix: each level is held for two clock periods, so that each entry is one
step from a settled level, as the model's equation takes it. Seven levels
keep the deck at 98 periods against 81, and agree with nine levels within
0.1 dB at every corner (section 8.4, attempts 9 and 10). With these tables
the model agreed within 3 dB at tt, slow and fast and missed at slow_cold by
3.48 dB, where the aperture's rise at the top of the range set the model's
third harmonic: with a constant aperture the model read 78.5 dB against
77.8 dB on transistors (diagnostic). Sections 3.29 and 3.30 give the causes
of that rise.

3.28 Transient fallback at slow_cold again
-----------------------------------------

Cause: with the shifter line at 100 uA (section 3.26) the track_hold and
feedthrough benches, and the headroom bench at 1.26 V, no longer reach their
operating point at slow_cold by gmin stepping, and ngspice takes its
transient fallback (CI run on commit 785cade). The shifter line's inner
nodes PY and PZ lie between three off devices in sleep and hold only
leakage. The wake bench takes the fallback at zero supply, where its ramp
starts.

In sleep PY sits within a few mV of 0 V (0.27 mV at slow_cold, 2.2 mV at
tt, operating-point prints). The headroom bench's transient starts in hold
with the switch open, so there the hold node holds only leakage.

Fix: the track_hold, feedthrough and settle decks start PY from VDD, and
the headroom deck starts its hold node from the common mode. Operating-point
runs on copies of the CI decks of commit 886c7bc with these nodesets reach
the operating point by gmin stepping at every corner that each bench runs,
the five mismatch samples and the core's own settle bench included
(diagnostic). Other starts did not hold at slow_cold: PY and PZ at 0 V, PZ
at 0 V alone, or PY at VDD / 2 with PZ at 0 V left the track_hold and
feedthrough decks on the fallback, and PY at VDD with PZ at 0 V moved the
settle deck onto it. The wake deck still starts from the fallback at zero
supply, where every node sits near 0 V and the ramp starts, and says so, as
design review D15 allows.

In the CI run on commit b138202 signoff notes the fallback for the wake
bench alone. The figures of the track_hold, feedthrough and settle benches
moved by 0.05 dB of SFDR and 0.001 mV of settling or less, but the headroom
bench at slow_cold and 1.26 V read 55.2 mV against 68.4 mV. Its hold node
is released after the nodeset and settles at 0.80 V, where only leakage sets
it, against 0.09 V from the fallback, and the least margin of the sink over
the tracked period still holds something of the start. A hold node set to
the common mode by .ic reads 8.5 mV at slow and 1.14 V against 7.9 mV,
11.3 mV at slow_cold and 1.14 V against 13.3 mV, and 0.2 mV to 15 mV more at
the other corners and supplies (``signoff sim`` on a working copy,
diagnostic). The row's least figure, at slow and 1.14 V, is the lower with
the nodeset, which stays; the tracked margin of the headroom bench holds up
to 15 mV of its start.

3.29 Model benches kept the old cross-coupled capacitors
--------------------------------------------------------

Cause: the fold gave the core 20 fF cross-coupled gate capacitors (section
3.25), and the switch, steps and hold decks of the model bench kept the
10 fF of the stacked buffer. Each hold node there took half the kick of the
other side's gate, so the model's hold node sat about 8 mV from the core's
at tt, a share that also followed the level (diagnostic: the offset common
to both passes of each level when the model's hold node is fitted to the
held samples of the model bench's transistor run).

Fix: the three decks hold 20 fF, and a test holds each side of them to the
core's hold units and cross-coupled capacitor. The model then read 1.12 dB
off the transistors at tt, 2.66 dB at slow, 1.26 dB at fast and 3.96 dB at
slow_cold (model bench, ``signoff sim`` at each corner on a working copy of
commit 9978cd5 with the three decks changed, schematic), so the miss at
slow_cold grew, and section 3.30 gives the rest.

3.30 Sampling instant taken after a sample at the same level
------------------------------------------------------------

Cause: the switch deck took the sampling instant from 6 ns stretches of the
tone that started from the level itself, held the period before. In a held
record of the tone at 24.2 MHz the sample before lies near the mirrored
level, and the switch's memory of it (section 3.25) moves the instant. At
slow_cold, with 20 fF in the decks, the third harmonic of one side's held
hold node read 32.7 uV at 103 degrees in the model against 27.3 uV at 69
degrees on transistors, while the buffer's own share, the output's third
harmonic less the hold node's, read 20.3 uV against 17.5 uV at nearly the
same phase. The sampling instant that each held sample of the transistor
run implies rose 13.7 ps from 0.112 V to 0.488 V, against 16.3 ps on the
deck's curve, most of the difference in the top 0.1 V (diagnostic on the
model bench's transistor run).

Fix: the switch deck runs the tone through two whole periods before each
pass, so the sample before and the step as the track phase opens are the
tone's own. The sampling instant is the one at which the model's own hold
node, driven by the deck's input through the sample before, the tracking RC
and the step tables, meets the deck's at the rising and the falling pass of
a level once an offset common to both is taken out, and a test gives back a
known instant and lag from readings that the model makes itself. At
slow_cold the model's held hold node then reads 26.9 uV at 81 degrees, and
the model agrees with the transistors within 1.41 dB (section 8.4, attempt
12). The instant now holds the memory of a sample near the mirrored level,
as at bin 31; at low input frequencies, where the sample before lies near
the same level, the slope that multiplies the instant is small.

4 Records at the typical corner
===============================

The figures of this section come from the folded design at tt: the settle,
fvf_loop and track_hold benches of the CI run on commit 785cade, the settle
and track_hold benches on the extracted core, and scripts/pd_branches.py on
commit 4fa7040. ``make records`` makes the same figures again through
``signoff sim``.

4.1 Full-scale falling step (R3)
--------------------------------

The figure below is from the settle bench at tt on the extracted core. The
input steps 0.5 ns after a track phase starts, and the dashed lines mark the
hold edge and the sampling instant 8 ns later.

.. image:: img/settle_tt.png

The rising output overshoots by about 55 mV and the falling one by about
38 mV, and both have settled well before the hold edge, where the hold nodes
step down by the switch's pedestal. Node X is within 0.9 mV of its
long-track value at the hold edge on both sides, mostly in common mode, and
0.19 of its later move reaches the floating hold node (x_edge and
coupling_ratio figures of the settle bench), so the held value misses the
long-track reference by 0.11 mV, the settling row's figure at tt, and its own
final value by 0.03 mV.

4.2 Power-down operating point (R1)
-----------------------------------

The following table lists the largest device currents of the macro in sleep
at ff, 125 C and 1.26 V, with CLK static low and IREF held on from VDD
(``python3 scripts/pd_branches.py``, schematic). The supply current is
3.08 uA.

=================================  ============
Device                             Current (nA)
=================================  ============
Sink at node Y, each side          448
M1, each side                      231
M2, each side                      214
node G clamp, each side            211
shifter sleep switch, each side    210
cascode, each side                 210
=================================  ============

Every static path of the bias block and the buffers holds two off devices in
series: M2 with the sink behind M1, the clamp through the shifter with the
sleep switch and the cascode, the PS diode with its sleep switch, the NC
branch with its sleep switch, and IREF with the two pin switches. Three
paths in the switch hold one (design review, F8).

4.3 Phase margin in hold and in track (R2, S3)
----------------------------------------------

The fvf_loop bench breaks the loop between node G and the gate of M2 and
keeps both loads. The following table gives the margin and the unity-gain
frequency at tt.

=========  =======================  =======================
Input      Hold                     Track
=========  =======================  =======================
0.10 V     60.5 deg at 117.5 MHz    62.7 deg at 122.8 MHz
0.30 V     61.1 deg at 116.1 MHz    63.2 deg at 121.2 MHz
0.50 V     61.9 deg at 112.6 MHz    63.5 deg at 118.1 MHz
=========  =======================  =======================

.. image:: img/loop_tt.png

In track the bench starts from a DC operating point, which holds no charge on
the boost capacitor, so the switch gate sits near VDD instead of about
VDD + VIN. Over the corners the least margin is 57.8 degrees at fast and the
unity-gain frequency runs from 93.1 MHz (slow) to 141.2 MHz (fast).

4.4 Held spectrum
-----------------

The held spectrum at tt on the extracted core (track_hold bench) has SFDR
76.4 dB and SNDR 76.4 dB, set by the third harmonic (-76.4 dBc).

.. image:: img/spectrum_tt.png

5 Switch and clock phases
=========================

These figures come from hand runs of one clock_phases and two
bootstrap_switch cells, each side with 100 ohm of source, the six hold units
and 0.4 pF for the buffer gate, a 50 MHz clock with 100 ps edges and a
full-scale 24.2 MHz input. The runs are not kept as benches.

=================================  ==============  ==============  ==============
Figure                             tt, 1.2 V       ss, 1.14 V      ff, 1.26 V
                                   27 C            125 C           -40 C
=================================  ==============  ==============  ==============
Switch resistance, 0.08 to 0.48 V  18.9 to 22.1    25.9 to 30.2    15.9 to 18.5
                                   ohm             ohm             ohm
Gate drive at 0.48 V               0.88 VDD        0.89 VDD        0.86 VDD
CLK to TRACK falling               87 ps           111 ps          69 ps
Non-overlap gaps                   188, 205 ps     264, 287 ps     137, 150 ps
Track time                         9.71 ns         9.59 ns         9.79 ns
Clocks and both switches           37.0 uA         34.4 uA         40.1 uA
=================================  ==============  ==============  ==============

The kit computes the junction areas from w and ng. An operating-point print
of the sampling switch in the hand runs above (tt, schematic) gave
as = 8.8 um2 and ad = 7.6 um2, with 8.6 fF and 7.5 fF of bottom-wall junction
capacitance. Note that the PSP values [cdb] and
[csb] print about 1e-24 F, and the junction capacitances show only as
cjosbot and cjosbotd under ``show``.

The switch is 40 um wide because 30 um spread by 4.8 ohm over the input at tt.
The boost capacitor is 1.2 pF, about eight times the charge it shares with,
since 1 pF left 3.7 ohm of spread. The largest drain-source and gate voltage
that the track_hold bench reads on the switch devices is 1.434 V at fast; the
hand runs saw 1.443 V at tt, -40 C and 1.26 V. Both are under 1.5 V with
little margin. The sampling switch's gate reaches 1.59 V above its bulk,
which is not one of the kit ratings that the design rules list but is close
to the 1.65 V gate rating.

6 Corners
=========

Unless a note says otherwise, each figure in this section comes from
``signoff sim signoff/ilium_track.toml BENCH --corner CORNER`` on the
schematic, run on a working copy that held the change named. Figures of the
design as it stands come from the whole run named in section 6.5.

6.1 Headroom budget (D1)
------------------------

The following table gives the operating point of one buffer at the bottom
(0.04 V) and top (0.44 V) of the input range at 1.14 V, with the least
VDS - VDSsat of each device at node X, node Y and node G over the DC sweep and
the tracking period (headroom bench, schematic). The sinks at node Y are the
Ib sink and the shifter sink, and the shifter source feeds node G.

=====================  ==========  ==========  ==========  ==========
Figure                 tt          slow        fast        slow_cold
=====================  ==========  ==========  ==========  ==========
VSG1, bottom / top     474 / 467   462 / 456   453 / 446   546 / 539
Node X, bottom / top   514 / 907   502 / 896   493 / 886   586 / 979
Node Y, bottom / top   283 / 277   235 / 229   291 / 286   360 / 352
Node G, bottom / top   659 / 653   667 / 661   682 / 677   587 / 579
M1 VDS / VDSsat, bot.  230 / 155   267 / 188   202 / 131   226 / 131
M2 VDS / VDSsat, top   233 / 161   244 / 196   254 / 137   161 / 139
Ib sink VDS / VDSsat   277 / 138   229 / 178   286 / 111   352 / 111
Shifter source         481 / 252   473 / 307   458 / 229   553 / 173
Least margin, M1       76          79          70          95
Least margin, M2       68          44          115         22
Least margin, sinks    121         23          161         221
Least margin, source   224         158         225         376
=====================  ==========  ==========  ==========  ==========

All values are in mV. At 1.26 V the least margin is 74 mV (tt), 28 mV (slow),
74 mV (fast) and 90 mV (slow_cold), so the headroom row is met at both supplies
at every corner. The window is set by M2 at slow_cold (M1's VSG is largest
there) and by the sinks at slow (their VDSsat is largest there).

6.2 Attempts on the headroom row
--------------------------------

The first cut read -24.5 mV at tt and -71.4 mV at slow_cold, both at 1.14 V.

1. Common mode from 0.34 V to 0.24 V, cascodes of the Ib sink and the shifter
   sink removed, replica string of seven units against the mirror ratio of
   eight. Least margin 17 mV at slow and 1.26 V (M1 at the bottom), 18 mV at
   slow_cold and 1.14 V (M2 at the top). Met at every corner, but the static
   third harmonic of one buffer's DC sweep was -60 dB to -64 dB, because M1
   sat within 30 mV of triode at the bottom.
2. Six replica units: M1 kept 93 mV to 110 mV and the static third harmonic
   fell to -67 dB to -71 dB, but the Ib sink read -4.6 mV at slow while
   tracking.
3. Six and a half units (the present design): least margin 22 mV (slow_cold,
   M2) and 23 mV (slow, sinks), static third harmonic -65 dB to -68.5 dB.

6.3 Attempts on settling and SFDR (D2, D3)
------------------------------------------

The first cut read 7.75 mV at tt and 13.3 mV at slow for settling, and
57.9 dB (tt), 50.7 dB (fast), 39.0 dB (slow) and 38.4 dB (slow_cold) for SFDR.
The settle waveform shows why: node X is still a few millivolts from its
final value at the hold edge, and the kick bench of the settle deck reads
0.37 for the share of a move of node X that reaches the floating hold node
(coupling_ratio at tt, the gate capacitance of M1 of 0.76 pF against the hold
capacitor). The error after the edge is that share divided by one less the
share, about half of node X's error at the edge.

The attempts are listed in the following table, each against the design
before it.

==  ==============================================  ===========================  ===========================
No  Change                                          Settling (mV)                SFDR (dB)
==  ==============================================  ===========================  ===========================
1   common mode 0.24 V, sink cascodes removed,      not run                      55.6 tt, 51.0 fast,
    seven-unit replica, 2.5 kohm, 4 pF                                           57.5 slow, 61.8 slow_cold
2   cross-coupled 0.75 pF from each output to       4.43 tt                      54.4 tt, 49.3 slow_cold
    the other hold node, 3 kohm shifter
3   3 pF instead of 4 pF at node G (with 2)         1.18 tt                      57.0 tt, 51.5 slow_cold
4   as 3 without the cross-coupled capacitors       1.02 tt                      57.9 tt, 63.6 slow_cold
5   six and a half replica units, 3.5 kohm          0.46 tt, 6.42 slow,          63.4 tt, 55.7 slow,
                                                    0.76 fast, 1.37 slow_cold    59.9 fast, 59.3 slow_cold
6   2 pF at node G (from 5)                         2.12 tt                      not run
7   1 pF bypass across the shifter (from 5)         2.41 tt, 1.51 slow           not run
8   as 7 with 2 pF at node G                        2.11 tt, 1.21 slow           not run
9   as 7 with 1 pF at node G                        1.76 tt, 1.11 slow           not run
==  ==============================================  ===========================  ===========================

Attempt 5 is the design, with the shifter source of section 3.11 (settling
0.58 mV at tt) and the boost-plate capacitor of section 3.13, which moved the
settle figures on the schematic to 1.30 mV at tt, 6.11 mV at slow, 0.16 mV at
fast and 1.55 mV at slow_cold (``signoff sim ... settle --schematic``), and
the track_hold figures to 62.9 dB at tt, 55.4 dB at slow, 59.5 dB at fast and
59.7 dB at slow_cold. The cross-coupled capacitors cancel the differential share of
node X's move but load each hold node with the other side's output, and the
spectrum at slow_cold lost 12 dB, so they were dropped. A smaller capacitor
at node G or a bypass across the shifter speeds the loop (phase margin above
90 degrees with the bypass) but leaves a pole-zero doublet near R times the
capacitance at node G, 7 ns to 14 ns, whose tail is frozen into the sample.

The remaining error comes from the falling side's recovery. At slow node Y of
the falling side swings from 0.22 V to 0.53 V and back down to 0.14 V, below
the sink's VDSsat of 0.18 V, so the sink leaves saturation and the recovery
stalls (settle bench at slow). Both rows stay in signoff/pending with these
attempts and their best figures.

6.4 Crossings
-------------

``make crossings`` runs the headroom, fvf_loop and settle benches once at each
crossing that the specification's ranges allow, outside CI, through a
generated configuration that adds these corners to signoff/ilium_track.toml.
The following table gives the results of that run on the schematic, before
the boost-plate capacitor of section 3.13 was added. Figures in brackets miss
their row.

=============  =======  =====  ====  ===============  ==============  ============
Crossing       Process  VDD    Temp  Headroom (mV)    Phase margin    Settling
                        (V)    (C)   1.14 V / 1.26 V  (deg)           (mV)
=============  =======  =====  ====  ===============  ==============  ============
ff_hot_low     ff       1.14   125   [-62.6 / -70.9]  86.7            [5.43]
sf_cold_low    sf       1.14   -40   77.4 / 79.9      60.0            [1.09]
sf_cold_high   sf       1.26   -40   77.4 / 79.9      60.0            [0.44]
sf_hot_low     sf       1.14   125   [-27.4 / -38.2]  71.9            [5.26]
sf_hot_high    sf       1.26   125   [-27.4 / -38.2]  75.3            [5.11]
fs_cold_low    fs       1.14   -40   41.4 / 83.1      59.4            [1.37]
fs_cold_high   fs       1.26   -40   41.4 / 83.1      59.5            [0.66]
fs_hot_low     fs       1.14   125   6.3 / 0.8        67.4            [3.70]
fs_hot_high    fs       1.26   125   6.3 / 0.8        68.0            [3.57]
ss_low_rc      ss, bcs  1.14   125   34.0 / 46.2      66.3            [0.94]
ff_high_rc     ff, wcs  1.26   -40   84.7 / 89.8      60.3            0.31
=============  =======  =====  ====  ===============  ==============  ============

The headroom bench sets its own supply, so each crossing shows both. The loop
is stable at every crossing. The headroom row misses wherever the NMOS is fast
or the PMOS is fast at 125 C: the sinks at node Y need about 0.18 V at 125 C
whatever the process, while node Y follows the PMOS threshold down to 0.15 V
(ff) and 0.18 V (sf). The shifter source also falls out of saturation at
ff_hot_low and 1.26 V (-18 mV). One mend was tried: sinks and shifter source
twice as wide, for less VDSsat. The shift grew with them and node Y fell to
0.09 V at ff_hot_low, so the margin fell to -102 mV there, the hold noise at
fast and 125 C rose to 256 uV, and the change was dropped. The crossing misses
stay in signoff/pending.

6.5 Static transfer (D3)
------------------------

``make static`` runs the static_transfer bench through the same generated
configuration: the whole macro samples nine DC differential levels from
-0.4 V to +0.4 V, each held for three clock periods, and the last held sample
of each level gives the static transfer. A degree-5 fit of the nine levels
gives the harmonics of a full-scale sine. The following table gives that run
on the schematic, before the boost-plate capacitor of section 3.13.

==========  ======  ==========  ==========  ==========  ==============
Corner      Gain    INL (mV)    HD2 (dBc)   HD3 (dBc)   SFDR at bin 31
==========  ======  ==========  ==========  ==========  ==============
tt          0.978   0.33        -118.0      -62.5       62.9 dB
slow_cold   0.977   0.28        -132.3      -63.6       59.5 dB
==========  ======  ==========  ==========  ==========  ==============

The SFDR column is the track_hold bench on the schematic of the same design,
from a whole ``signoff run`` made before the boost-plate capacitor. At tt
the held spectrum is set by the static transfer, whose third harmonic is
5 dB worse than one buffer's DC sweep (-67 dB at tt), so the input-dependent
pedestal of the switch and its coupling through M1 add to the buffer's own
curvature. At slow_cold the dynamic error adds about 4 dB, and at slow
(55.1 dB in that run) the stalled recovery of section 6.3 dominates.

6.6 Whole run
-------------

``signoff run signoff/ilium_track.toml`` with the drawn core extracted, on
this design, gives the figures of the README's results table (extracted
column) and of signoff/pending. The schematic column comes from
``signoff sim signoff/ilium_track.toml BENCH --schematic`` over every corner
for the benches that hold the core (track_hold, settle, feedthrough, wake).

7 Drawn core
============

7.1 Layout
----------

layout/track_hold_core.tcl draws the core in Magic from the kit's device
generators. One side is drawn from a table of device sizes and nets, and the
other side is its mirror image about x = 0. Within a side, the switch devices
stand in one column and the buffer devices in another, with a channel of one
Metal4 spine a net between them and Metal3 straps from each device to its
spines. M1 and M2 each have a shorted dummy finger at both ends of their row,
and M1 sits in its own n-well tied to OUT. The twelve hold units of both sides
form one array of two rows of eight with shorted dummies at the ends, and each
row reads the same mirrored with the sides swapped, so both sides' centroids
lie on the axis. Every device has the generator's guard ring, which gives the
substrate ties, and every port is labelled on metal in the top cell.

.. image:: img/layout_core.png

The two cross-coupled gate capacitors of sections 3.16 and 3.25 sit below the
hold array, each under the nearest unit of the other side's hold node, and
each switch's gate reaches its capacitor on Metal5, mirrored about the axis.
The sink at node Y is drawn as three rows of 25, 25 and 20 fingers that LVS
merges, and the compensation's series rppd stands above the shifter in the
buffer's column.

The core is 232.6 um by 243.8 um (track_hold_core.area_um2 = 56703, CI run on
commit c74da9c); it was 220.6 um by 224.8 um before the buffer rework. The kit's DRC deck finds no error, LVS
matches, and scripts/layout_rules.py finds no violation of LU.b or the
wide-metal spacing rules. Magic writes rppd without EXTBlock, so layout.mk
adds 111/0 over the resistor's SalBlock. The planted fault
tests/faults/m1_well_to_vdd.patch ties M1's well to VDD and fails lvs.

The architecture asks for the M1 devices of both sides interdigitated. The
drawn core keeps each M1 in its own row and well, mirrored about the axis,
and the deviation is listed in signoff/pending.

7.2 Extracted against schematic
-------------------------------

The extraction adds 11.95 fF between each input and its hold node, mostly in
the sampling switch's source and drain wiring, against 1.5 pF of hold
capacitor. The feedthrough stretch row falls from -91 dBc on the schematic to
-43.5 dBc at tt on the extracted core. The settle bench reads 1.17 mV at tt
extracted against 0.58 mV on the schematic, and the coupling ratio falls from
0.37 to 0.34.

signoff renames the nets inside an extracted cell (xswp.gate becomes
xswp_gate) but does not translate a probe two levels down in a deck, so the
track_hold deck saves both names of the switch's nodes and its post reads the
one that exists, and the settle deck probes only nets at the core's own level
(the hold nodes and node G).

8 Model
=======

8.1 Equations
-------------

ilium/model.py computes the held differential output of one sample at a time
from figures that block benches give at the same corner. For each side and
each hold edge at time t0 (falling CLK crossing) it takes these steps.

1. Tracking. The hold node follows the input through the source and the
   switch, (Rs + Ron(h)) Ct dh/dt = vin(t) - h, from the start of the track
   phase to the instant t0 + a(vin), where a is the aperture.
2. Pedestal. The sampled value is s = h + p(h), with p the held step at the
   hold edge against a DC input.
3. Step terms. The track phase opens with a jump of the input from the last
   sample's value v0 to the present value v1. The hold node at the sampling
   instant is s + m(v0, v1) and the output is B(s + m) + e(v0, v1) - vin'(t0)
   l(vin), with B the buffer's static transfer, m and e the step tables and l
   the output lag per unit of input slope.
4. Noise. Gaussian noise of variance 2 kT Ct / Ch^2 + vb^2, with vb the
   buffers' differential noise from .noise, is added for SNDR.

The aperture holds the switch's own turn-off and the move of the floating
hold node that follows the buffer's lag behind a moving input. Node X lags a
ramp by edge_lag at the hold edge, and a share k of its later move reaches the
hold node, which gives k/(1 - k) of the lag (coupling_share, model bench in
the CI run on commit b138202). At tt the lag is 86.3 ps and the coupling
ratio 0.250, so about 29 ps of the 213 ps aperture come from the coupling.

8.2 Block benches
-----------------

The model bench (benches/model.py, command bench model) runs the decks in the
following table at each corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST,
with bias, clock_phases, bootstrap_switch and fvf_buffer as schematics, and
writes model_parameters.json beside them.

=============  ==========================================  ========================================
Deck           Circuit and stimulus                        Parameters
=============  ==========================================  ========================================
switch.sp      both sides with clock phases and bias,      Ron(v), p(v), a(v), l(v), coupling
               nine levels, a 50 uA track current, the     ratio k, track time
               full-scale tone through two periods up
               to a rising and to a falling pass of
               each level, a 20 fC kick on the output
buffer.sp      one buffer on the hold units through        B(v), gain, output resistance, time
               120 ohm, DC sweeps with 0 and 20 uA load,   constant tau
               a 5 mV step
hold.sp        both sides in hold, .noise and .ac          Ch, Ct, vb
steps.sp       both sides through their switches, every    m(v0, v1), e(v0, v1)
               ordered pair of seven levels once, each
               level held for two periods
=============  ==========================================  ========================================

The other side of switch.sp and steps.sp runs on the mirrored input,
2 vcm - vin. A first cut drove one side and read the coupling ratio as 0.48
and the held error of a full-scale step as 2.9 mV, because that side's steps
kicked the shared bias lines with nothing to cancel them. With both sides the
ratio is 0.379 at tt, against 0.370 in the settle bench on the schematic.

The sampling instant a(v) is the one at which the model's own hold node,
driven by switch.sp's input, meets the deck's at both passes of a level
once an offset common to both is taken out, so the switch's memory of the
tone's sample before is in it (section 3.30). The output lag l(v) is the
difference of the two passes' buffer errors, after the step tables' share,
over twice the tone's slope at the level.

The same command then runs the track_hold deck on the same schematic cells,
takes its 64 held samples at bin 31 as the track_hold bench does, and prints
sfdr_error_db, the absolute difference of the model's SFDR (noise-free, as
the transient is) from the transistors'.

8.3 Agreement
-------------

The following table gives the model bench at each corner in the whole
``signoff run signoff/ilium_track.toml`` of CI on commit b138202 (schematic
cells).

==========  ===========  ==========  ==========  ===============  ==========
Corner      Transistor   Model SFDR  Difference  Model SNDR       Model
            SFDR (dB)    (dB)        (dB)        (dB, 64 / 4096)  settling
                                                                  (mV)
==========  ===========  ==========  ==========  ===============  ==========
tt          75.83        77.16       1.32        64.4 / 62.9      0.13
slow        74.08        71.55       2.53        63.3 / 61.9      0.20
fast        74.83        76.13       1.30        64.8 / 63.4      0.12
slow_cold   77.79        76.38       1.41        65.9 / 64.3      0.05
==========  ===========  ==========  ==========  ===============  ==========

The model's settling column is the differential error of a full-scale step
from the step tables. The row is met at every corner. The least margin is
at slow, where the model's third harmonic in the differential record reads
104.8 uV against 78.0 uV on transistors, 9 degrees apart (diagnostic on the
parameter files and transistor run of the same model bench).

8.4 Attempts on the agreement row
---------------------------------

The following table lists the attempts, each against the version before it,
with the model bench's figures at the corners run.

==  ==============================================  ====================================
No  Change                                          Model against transistors (dB)
==  ==============================================  ====================================
1   one side, step tables with the hold node        6.6 at tt (model 69.5, after the
    driven, coupling ratio and a ramp lag of the    static transfer was swept below the
    small-step time constant                        range, which had clipped it at 33.6)
2   step tables through the switch, hold node       5.35 at tt
    floating after the edge
3   aperture from ramps of 10 mV/ns, then 5 mV/ns   2.97 at tt with 10 mV/ns; 0.69 tt,
    with the tables extended past their ends        6.41 slow, 1.98 fast, 5.26 slow_cold
4   ramps at the slope of the full-scale tone at    0.21 tt, 8.34 slow, 1.59 fast,
    each level                                      5.12 slow_cold
5   both sides driven, the other on the mirrored    2.35 tt, 1.22 slow, 1.21 fast,
    input                                           5.29 slow_cold
6   ramps kept within 10 mV of the range            10.5 tt, 2.02 slow, 6.88 fast,
                                                    9.09 slow_cold
7   stretches of the full-scale tone in place of    1.09 tt, 4.10 slow, 1.04 fast,
    the ramps, from 5                               0.02 slow_cold
8   the shifter line at 100 uA (section 3.26),      1.87 tt, 3.29 slow, 0.28 fast,
    the benches of 7                                2.39 slow_cold
9   each level of the steps deck held for two       1.18 tt, 1.86 slow, 0.26 fast,
    periods, nine levels                            3.48 slow_cold
10  as 9 with seven levels                          1.18 tt, 1.95 slow, 0.25 fast,
                                                    3.48 slow_cold
11  the core's 20 fF cross-coupled capacitors in    1.12 tt, 2.66 slow, 1.26 fast,
    the switch, steps and hold decks (section       3.96 slow_cold
    3.29)
12  the sampling instant from two whole periods     1.32 tt, 2.53 slow, 1.30 fast,
    of the tone before each pass, through the       1.41 slow_cold
    model's own hold node (section 3.30, the
    design)
==  ==============================================  ====================================

Attempts 9 and 10 change one measurement and count as one idea, and eight
levels read 1.17 dB at tt, 1.99 dB at slow, 0.24 dB at fast and 3.72 dB at
slow_cold. Attempt 8 is the model bench (``signoff sim``) at each corner on
commit 4fa7040, attempt 9 and the eight levels the same on working copies of
commit 6212632, and attempt 10 ``make model-records`` on commit 6212632.
Attempts 11 and 12 are the model bench (``signoff sim``) at each corner on a
working copy of commit 9978cd5 with the three decks changed, and with the
benches of commit b138202, whose CI run gives the same figures. Attempt 11
mends a bench that did not hold the core, and attempt 12 changes what the
switch deck measures and how it is read, a new idea after the retuned
tables of 9 and 10.

Attempt 6 shortened the ramps at the ends of the range so much that their
slope no longer set the held value, and it was dropped. In attempt 5 the
ramps near the top of the range started up to 80 mV above it, where M2 leaves
saturation at slow_cold, which a full-scale input never does. The stretches
of the tone stay within the range and bend as the input does, and both
stretches through a level bend alike, so their difference still gives the
slope's share alone.

8.5 Planted circuit fault
-------------------------

tests/faults/ib_mirror_slip.patch draws the mirror unit of the Ib reference
twice as wide, so each Ib sink carries half its current. It is a [[fault]]
on phase_margin, which it fails at slow_cold (54.02 degrees against 55 in a
run of the fvf_loop bench on a patched copy). The model bench
(``signoff sim signoff/ilium_track.toml model --corner tt``) on a patched copy
of commit 3bbfa5a gives the figures in the following table, against the
design in the CI run.

=========================  ========  ============
Figure (model bench, tt)   Design    With fault
=========================  ========  ============
output_resistance_ohm      22.16     31.88
tau_ns                     0.464     0.597
edge_lag_ps                179.4     288.7
aperture_ps                353.1     436.2
model_settle_error_mv      1.87      3.98
transistor_sfdr_db         62.94     52.69
model_sfdr_db              61.85     61.32
=========================  ========  ============

The model follows the fault in the output resistance, the time constant, the
lag and the settling, but its SFDR moves by 0.5 dB where the transistors'
moves by 10.3 dB. The aperture grows with the lag but hardly changes with the
level, and half the current in M1 deepens the large-signal recovery that the
step tables miss (section 8.3).

The architecture planned a one-unit hold capacitor as this fault. The core is
drawn, so a patch to its schematic is no longer simulated by the benches that
hold it, and the fault was moved to the bias, which stays schematic.

8.6 Records
-----------

``make model-records`` runs the model bench at every corner and then
scripts/model_records.py, which sweeps the model over bins 1 to 31 of 64 and
over -40 dBFS to 0 dBFS, and takes 4096-point spectra at tt and at the corner
of least SFDR. It writes doc/model_records.rst and the plots
doc/img/model_sfdr_frequency.png, model_sfdr_amplitude.png and
model_spectrum_4096.png. Misses are printed in brackets there.

9 Sequencer testbench and flow
==============================

The sequencer bench runs logic/tb/wake_sequencer_tb.sv and the reset test in
Icarus (benches/sequencer.py). In the CI run on commit 3bbfa5a the testbench
reads failures = 0 and the reset test reset_unknown_outputs = 0. The planted fault
tests/faults/ready_early.patch raises READY one edge early. On a patched
copy, benches/sequencer.py run by hand gives failures = 437, and the faults
check of the CI run finds sequencer_bench failed with it.

The flow bench runs the stock OpenROAD flow on the sequencer for
sg13g2_stdcell (logic/flow, section 8 of logic/README.md) and times the
routed result once at each corner. In the same run it reads
route_violations = 0, setup_slack_ns = 11.4612 (the PD bound to BIAS_EN at
slow) and hold_slack_ns = 0.1399 (a register path at fast). The flow takes
about two minutes.

The pd_current bench keeps the netlist that yosys maps on the typical Liberty
(build/logic/wake_sequencer_mapped.v) instead of the flow's synthesis. The
flow's 1_2_yosys.v is the same pre-layout mapping of the same RTL, so it
would count the same leakage. The routed 6_final.v adds port buffers, hold
delay cells and clock buffers (81 cells against 61), but clock tree
synthesis leaves one inverter output unconnected, which
scripts/stdcell_spice.py rejects, and the flow would make the cells target
wait two minutes. The leakage of those 20 cells is not counted in pd_current.

10 Buffer rework
================

This section records the stacked buffer of commit c74da9c. Section 11
replaces it, and its figures are those of that commit's CI run.

10.1 Frame
----------

The loop of section 6 had 20 dB of gain, because the uncascoded sinks left
node Y with about 3.8 kohm, no more than the shifter, and its shifter pole sat
near GB, because the 3 pF at node G sat behind the shifter resistor. The
rework changes the frame rather than the capacitors:

* The Ib sink and the shifter sink share one NMOS cascode at node Y, biased
  from the reference's cascode gate NC. Node Y sees one drain, and the sink
  gates NB and NS no longer see node Y's swing.
* The compensation sits at node Y (2.5 pF to VSS), so the dominant pole is
  node Y's own and GB is gm2 over the capacitance of nodes Y and G together.
* A 3 pF capacitor across the shifter resistor ties node G to node Y above
  about 15 MHz. The shifter pole becomes a doublet near 12 MHz and 15 MHz,
  and node G no longer slews through the resistor after each step.
* The switch's boost capacitor is 2.4 pF and the switch gates are
  cross-coupled to the other side's hold node through 6 fF (section 3.16).

M1, the shifter resistor and its current, the common mode (0.24 V) and the
current budget are unchanged. The change went to one fresh reviewer before
sizing (design review, section 6).

10.2 Loop budget
----------------

The following table gives the loop of one buffer at each corner, before the
rework (commit 633fb93) and after it. The fvf_loop bench gives the worst of its
six cases for DC loop gain, dominant pole, GB and phase margin. Node Y's
resistance and its capacitance at 30 MHz come from the same bench with 1 A
into node Y, in hold at the middle of the range, with the loop opened again
by Blackman's formula. The shifter's doublet is read from node G against
node Y in that run, as its high-frequency ratio and its centre. gm1, gm2 and
C_G (M2's gate) come from an operating-point print of one buffer, and the
node-X pole is gm1 (1 - a)/(2 pi Cx) with a = 0.33, the coupling ratio of the
settle bench, and Cx = 1.35 pF (load, M1's well, M2's drain). All figures
are on the schematic (fvf_loop bench of the whole run of section 10.8, and
hand runs for the operating point). Before
the rework, node Y's figures are those of the design review, D7, at slow.

===========================  =========  =========  =========  ==========
Figure                       tt         slow       fast       slow_cold
===========================  =========  =========  =========  ==========
Before: DC loop gain         21.6 dB    20.3 dB    21.5 dB    24.0 dB
Before: GB                   48.3 MHz   37.4 MHz   58.8 MHz   48.5 MHz
Before: phase margin         63.0 deg   66.6 deg   61.7 deg   60.3 deg
Before: node Y               -          3.8 kohm,  -          -
                                        1.15 pF
gm1 / gm2 (mS)               3.65/3.41  3.00/2.81  4.29/4.03  4.15/3.84
C_G, M2's gate (pF)          0.63       0.60       0.67       0.64
Node Y resistance (kohm)     22.5       4.07       22.4       53.0
Node Y at 30 MHz (pF)        4.41       5.57       4.15       4.50
Shifter doublet, ratio       0.79       0.81       0.76       0.80
Shifter doublet, centre      8.9 MHz    23.0 MHz   8.6 MHz    10.1 MHz
DC loop gain                 37.7 dB    21.4 dB    38.8 dB    46.3 dB
Dominant pole                1.16 MHz   3.65 MHz   1.30 MHz   0.43 MHz
GB                           98.5 MHz   66.5 MHz   117.3 MHz  110.9 MHz
Node-X pole, hand figure     288 MHz    237 MHz    339 MHz    327 MHz
Phase margin                 72.4 deg   89.1 deg   71.8 deg   69.4 deg
===========================  =========  =========  =========  ==========

Before the rework the miss was set by node Y: its resistance was no larger
than the shifter's, so the loop had 20 dB, and its 1.15 pF behind the
shifter put the shifter pole near GB. After it, the node-X pole sits about
three times GB at tt, fast and slow_cold, and the doublet lies a decade below
GB with a ratio near 0.8, so its tail is small. The DC loop gain reaches
40 dB only at slow_cold, and 38 dB to 39 dB at tt and fast. At tt the cascode sits at the edge of
saturation and at slow it is in triode (section 10.3), so node Y falls to
4 kohm there and the loop has 21 dB. GB at slow is 66 MHz, below the 100 MHz
of the architecture's budget, and the phase margin of 90 degrees there shows
the loop is not limited by its poles but by its gain and gm2.


10.3 Headroom with the cascode
------------------------------

The following table gives one buffer at 1.14 V at the bottom (0.04 V) and top
(0.44 V) of the input range, and the least VDS - VDSsat of each device over
the DC sweep and the tracking period (headroom bench, schematic, whole run
of section 10.8). The lower sinks are the Ib sink and the
shifter sink, and the cascode is the device above them at node Y.

=======================  ==========  ==========  ==========  ==========
Figure (mV)              tt          slow        fast        slow_cold
=======================  ==========  ==========  ==========  ==========
VSG1, bottom / top       467 / 461   459 / 454   444 / 437   537 / 530
Node X, bottom / top     507 / 901   499 / 894   484 / 877   577 / 970
Node Y, bottom / top     267 / 261   210 / 204   275 / 269   359 / 352
Node G, bottom           665         669         692         598
Least margin, M1         82          97          74          83
Least margin, M2         73          47          126         30
Least margin, Ib sink    -5          -48         8           45
Least margin, shifter    -14         -62         -3          46
sink
Least margin, cascode    -16         -105        36          89
Least margin, source     213         152         211         363
M1 current (uA)          261         262         260         257
=======================  ==========  ==========  ==========  ==========

At 1.26 V the least margin is -29 mV at tt, -105 mV at slow, -17 mV at fast
(the shifter sink) and 36 mV at slow_cold. The cascode and the lower sinks
need about 0.30 V at node Y at 125 C and 0.25 V at 27 C, and node Y is held
below that by M1, whose drain-source margin at the bottom of the range sets
the static third harmonic (section 6.2). At slow the tracking margins of M1,
M2, the Ib sink and the cascode add up to -9 mV (97, 47, -48 and -105 mV), so
no choice of node Y and the common mode gives all four a positive margin. The
design keeps M1's margin and lets the cascode fall into triode at tt and
slow. The headroom row misses,
with the attempts of section 10.5. M1's current is now within 5 % of the
250 uA of the reference at every corner, against 10 % to 18 % over it before.

10.4 Current budget
-------------------

The following table gives the supply current at tt, 1.2 V and 27 C, by branch,
from an operating-point print of the bias block and one buffer (hand runs,
schematic) and the track_hold bench's average supply current.

==============================  ==============  ==============
Branch (uA)                     Before          After
==============================  ==============  ==============
M1 and M2, each side            287             263
Shifter source, each side       121             130
Replica, its copy, PS diode     61              65
IREF                            20              20
Clocks, switches and the rest   51              56
Total, track_hold bench         948             925
==============================  ==============  ==============

The totals are the track_hold bench at tt on the extracted core, before (CI
run on commit 3bbfa5a) and after (CI run on commit c74da9c). The branch
currents are taken with a DC input, so the last row, the rest of the measured
total, also holds the change of the buffers' currents with the full-scale
tone.

10.5 Attempts
-------------

The rework was sized in the following steps, each against the one before.
Figures in the first three rows are hand runs of the project's decks on a
working copy (schematic), the last two come from whole runs on the extracted
core. Settling is in mV and SFDR in dB.

==  ===========================================  ======================  ======================  ====================
No  Change                                       Settling                SFDR                    Headroom (mV)
==  ===========================================  ======================  ======================  ====================
1   cascode 146 um at node Y, 4 pF at node Y,    1.08 tt, 1.23 fast,     not run                 -45 tt, -129 slow
    2 pF across the shifter, no capacitor at G,  2.74 slow_cold
    0.5 pF on the bias gates at each buffer
2   wide sinks (400 um, 208 um) and cascode      0.09 tt, 0.53 slow,     54.6 tt, 61.1 slow,     -83 slow at 0.24 V,
    (400 um), M2 300 um, 2.5 pF at node Y,       0.48 fast, 0.17         50.1 fast, 60.4         -68 slow and -14
    3 pF across, seven replica units, 2.4 pF     slow_cold               slow_cold               slow_cold at 0.28 V
    boost capacitor, bias decoupling removed
3   M2 200 um, six replica units                 0.13 tt, 0.16 slow,     66.2 tt, 71.3 slow,     -67 tt, -136 slow,
                                                 0.55 fast, 0.06         64.1 fast, 66.8         -14 fast
                                                 slow_cold               slow_cold
4   10 fF cross-coupled gate capacitors          0.27 tt, 0.16 slow,     65.9 tt, 70.4 slow,     -71 tt, -137 slow,
    (extracted, commit 9fd2c19)                  0.42 fast, 0.21         64.4 fast, 66.4         -14 fast
                                                 slow_cold               slow_cold
5   cascode 200 um, shifter sink 104 um, 10 fF   see section 10.8        see section 10.8        see section 10.8
    (extracted, commit 96d3262)
==  ===========================================  ======================  ======================  ====================

Attempt 1 is the new frame. It had 39 dB of loop gain at tt, but the 0.5 pF
on the bias gates stalled the start-up at slow_cold (section 3.19), node Y
sat 130 mV short of the cascode's need at slow, and a stepped track phase
left 0.8 mV of pedestal memory in the switch whatever the buffer did (section
3.16). Attempt 2 bought headroom with width, which cost SFDR through M2
(section 3.20) and through M1's margin at the bottom of the range, and no
common mode from 0.24 V to 0.30 V gave a positive margin at slow and
slow_cold together. Attempt 3 gives up the cascode's margin for M1's and
meets SFDR at every corner on the schematic. Attempt 4 adds the cross-coupled
gate capacitors for the settling at fast, and its whole run found the first
sample after wake-up 2.2 mV off at fast, because the 400 um cascodes load NC
with 3 pF. Attempt 5 narrows the cascode and the shifter sink so that NC and
NS settle within the wake-up.

The bypass across the shifter was swept at each corner in attempt 2: 2 pF
read 0.21 mV at tt and 0.57 mV at slow, 3 pF 0.09 mV and 0.53 mV, 5 pF
0.43 mV at tt and 8 pF 0.53 mV at tt, so 3 pF was kept. The compensation at
node Y was swept from 1.5 pF to 4 pF with no change of the held spectrum at
tt (54.4 dB to 55.0 dB in attempt 2), so it was set for the phase margin.

The headroom row stays in signoff/pending after these three attempts of the
new frame (2, 3 and 5 moved the window), with its best figure at slow of
-68 mV (attempt 2 at a common mode of 0.28 V, where slow_cold missed by
14 mV and the SFDR at tt was 55 dB).

10.6 Hold edge
--------------

The settle bench prints the state of both buffers at the hold edge against
the long-track reference. In the whole run of section 10.8 node X is within
0.67 mV and node Y within 9.8 mV of their long-track values at every corner
(worst at slow), inside the architecture's hold-edge budget of 2 mV and
10 mV, and the coupling ratio reads 0.32 at tt, 0.29 at slow, 0.36 at fast
and 0.30 at slow_cold. M1 keeps its size, so the coupling ratio stays above
the budget's 0.15, and the loop settles node X instead. The least node Y over
the track phase after a step is 0.19 V at tt and 0.14 V at slow, where the
lower sinks and the cascode sit in triode while they recover.

10.7 Crossings
--------------

``make crossings`` ran the headroom, fvf_loop and settle benches once at each
crossing, outside CI, on commit c74da9c with the core extracted. The post of
fvf_loop stopped at four hot crossings (section 3.21), and its phase margins
there come from running the fixed post by hand on the same raw files. The
following table gives the results. Figures in brackets miss their row.

=============  =======  =====  ====  =================  ==============  ============
Crossing       Process  VDD    Temp  Headroom (mV)      Phase margin    Settling
                        (V)    (C)   1.14 V / 1.26 V    (deg)           (mV)
=============  =======  =====  ====  =================  ==============  ============
ff_hot_low     ff       1.14   125   [-155.0 / -164.1]  118.7           [0.891]
sf_cold_low    sf       1.14   -40   15.5 / 3.8         69.8            0.079
sf_cold_high   sf       1.26   -40   15.5 / 3.8         70.2            0.122
sf_hot_low     sf       1.14   125   [-131.7 / -152.0]  108.0           [1.365]
sf_hot_high    sf       1.26   125   [-131.7 / -152.0]  109.1           [1.936]
fs_cold_low    fs       1.14   -40   28.4 / 18.0        69.6            0.088
fs_cold_high   fs       1.26   -40   28.4 / 18.0        69.8            0.119
fs_hot_low     fs       1.14   125   [-111.5 / -116.8]  101.0           0.075
fs_hot_high    fs       1.26   125   [-111.5 / -116.8]  103.4           0.364
ss_low_rc      ss, bcs  1.14   125   [-92.9 / -124.3]   85.8            0.297
ff_high_rc     ff, wcs  1.26   -40   [-23.1 / -28.2]    72.0            0.060
=============  =======  =====  ====  =================  ==============  ============

The loop is stable at every crossing. At 125 C the cascode and the lower sinks
sit in triode at every process, as at slow, and where the NMOS is fast or the
PMOS slow node Y falls further. At ff, 125 C the DC loop gain falls to 2.5 dB
and node Y to 0.6 kohm, the shifter source nears triode (design review G4),
and the settling misses at 0.89 mV; the sf crossings at 125 C miss at
1.37 mV and 1.94 mV. The cold crossings meet every row. The misses stay in
signoff/pending as crossing_headroom and crossing_settling.

10.8 Whole run
--------------

The CI run on commit c74da9c (``.ci/run`` on a fresh clone, extracted core)
gives the figures of the following table for the rows that the rework
addresses. Settling, SFDR, the mismatch samples, the phase margin, the hold
noise, the active current, the power-down current and both wake rows are
met at every corner, and the headroom row misses as in section 10.3.

===========================  =========  =========  =========  ==========
Figure                       tt         slow       fast       slow_cold
===========================  =========  =========  =========  ==========
Settling (mV)                0.081      0.246      0.345      0.190
SFDR (dB)                    65.36      68.77      63.97      65.87
SNDR (dB)                    65.33      68.73      63.94      65.86
Phase margin (deg)           72.4       89.1       71.8       69.4
Hold noise at 125 C (uV)     221.8      211.2      235.1      211.2
First sample after READY     0.110      0.115      0.178      0.129
(mV)
Headroom, 1.14 V (mV)        -15.6      -105.2     -3.4       29.6
===========================  =========  =========  =========  ==========

The five mismatch samples at tt read 62.5 dB to 65.9 dB of SFDR, the active
current at tt is 0.925 mA, and the power-down current at fast and 125 C is
3.05 uA. The planted faults are all caught: the bypass capacitor returned to
VDD fails phase_margin, the halved Ib mirror fails settling, M1's well on VDD
fails lvs, and the early READY fails the sequencer testbench.

10.9 Beyond the benches' own cases
----------------------------------

The following cases were run once by hand at tt on copies of the project's
decks (schematic, commit b6f631c), outside CI. The track_hold bench with
the clock high for 45 % and for 55 % of the period gives 64.1 dB and 64.2 dB
of SFDR, against 64.2 dB at 50 %. A tone at bin 7 (5.47 MHz) gives 63.5 dB,
and the bin-31 tone at -6 dBFS 79.2 dB.

The settle bench with the step 3 ns into the track phase, instead of 0.5 ns,
reads 0.55 mV at tt, 0.30 mV at slow, 0.03 mV at fast and 0.44 mV at
slow_cold, so the settling row misses at tt and slow_cold for a step that
late. Node X is within 0.53 mV of its long-track value at the hold edge and
the held value is within 0.06 mV of its own 60 ns value, so the buffer has
settled. The error lies against the long-track reference: for the first 3 ns
of the track phase the switch still sees the old input, and the boosted gate
keeps the charge it shared then, which the cross-coupled capacitors of
section 3.16 do not cancel. The case is listed in signoff/pending as
settling_step_position.

11 Folded cascode
=================

11.1 Frame
----------

The stacked cascode could not keep its saturation at 125 C (section 3.22), so
the cascode is folded, and the buffer keeps the structure that the
specification names, a PMOS FVF with a cascode Ib source and an rppd level
shifter fed by a mirrored current:

* M1's drain (node Y) enters at the source of the cascode. One sink of
  560 um at node Y carries M1's 250 uA and the shifter's 100 uA, and the
  cascode carries the shifter current up from node Z, the loop's
  high-impedance node. A rise of M1's current lowers the cascode's and
  raises node Z, so the loop's sign is unchanged.
* The shifter source feeds node G from PS, a cascoded copy of IREF, and the
  1.6 kohm shifter runs from node G to node Z. The shifter sink and the NS
  line are gone, because the sink at node Y takes the shifter current back.
* Node Y's level comes from the cascode's gate NC, made in the bias block by
  a replica of the cascode standing on a resistor (section 2.2).
* The dominant pole sits at node Z, a 1.35 pF capacitor in series with
  0.39 kohm, and the 3 pF bypass runs from node G to node Z.
* M1 is 240 um at L = 0.3 um, the common mode 0.30 V, and the cross-coupled
  gate capacitors of the core 20 fF (sections 3.24 and 3.25).

The change went to one fresh reviewer, who read only the specification and
the changed netlists (design review, section 8).

11.2 Loop budget
----------------

The following table gives the loop of one buffer at each corner and at 125 C
with fast and typical transistors (1.26 V), all on the schematic. DC loop
gain, dominant pole, GB and phase margin are the worst of the fvf_loop
bench's six cases. Node Z's resistance and its capacitance at 30 MHz come
from the same bench with 1 A into node Z, in hold at the middle of the range,
with the loop opened again by Blackman's formula, and the shifter doublet is
node G against node Z in that run. gm1, gm2 and the cascode's gm come from an
operating-point print of one buffer at the middle of the range. The node-X
pole is gm1 (1 - a)/(2 pi Cx) with a the settle bench's coupling ratio on
the extracted core (0.17 to 0.24, CI run on commit 99eb1e7) and Cx = 1.2 pF
(load, M1's well and source, M2's drain), and node Y's pole is the
cascode's gm over 0.45 pF (the junctions and overlaps of M1's drain, the sink
and the cascode's source in the same print). The before column is the
stacked buffer at tt and 125 C (fvf_loop on commit 8cf6042), where node Y was
the high-impedance node.

===========================  =========  =========  =========  =========  =========  =========  =========
Figure                       Before,    tt         slow       fast       slow_cold  ff, 125 C  tt, 125 C
                             tt, 125 C                                              1.26 V     1.26 V
===========================  =========  =========  =========  =========  =========  =========  =========
gm1 / gm2 (mS)               -          3.82/3.06  3.24/2.60  4.44/3.55  4.18/3.24  3.49/2.87  3.36/2.74
Cascode gm (mS)              -          1.63       1.25       2.01       1.95       1.28       1.26
High-impedance node          1.19,      52.5,      44.7,      52.5,      54.2,      34.1,      41.6,
(kohm, pF at 30 MHz)         6.89       2.42       2.53       2.33       2.52       2.32       2.42
Shifter doublet centre       -          12.5 MHz   9.3 MHz    27.9 MHz   10.1 MHz   32.2 MHz   24.9 MHz
DC loop gain                 10.1 dB    44.4 dB    40.8 dB    46.5 dB    45.1 dB    39.8 dB    40.9 dB
Dominant pole                19.3 MHz   1.10 MHz   1.25 MHz   1.10 MHz   1.02 MHz   1.72 MHz   1.38 MHz
GB                           39.8 MHz   112.0 MHz  88.7 MHz   134.6 MHz  119.6 MHz  100.5 MHz  94.3 MHz
Node-X pole, hand figure     -          407 MHz    358 MHz    450 MHz    449 MHz    367 MHz    364 MHz
Node Y's pole, hand figure   -          576 MHz    442 MHz    711 MHz    690 MHz    453 MHz    446 MHz
Phase margin                 105.4 deg  61.8 deg   63.8 deg   59.1 deg   65.6 deg   58.1 deg   60.9 deg
===========================  =========  =========  =========  =========  =========  =========  =========

Before the fold the miss was set by node Y's resistance: with the cascode in
triode it fell to 1.2 kohm, the loop kept 10 dB, and the buffer followed
like a bare source follower. After it the loop keeps 40 dB or more at every
corner and at 125 C, because the cascode stays saturated. The phase margin is
least at fast, where GB is highest. There the node-X pole lies 3.3 GB away
and node Y's pole 5.3 GB, and the zero of the series resistor takes back part
of their phase. Without the resistor the first folded cut kept 42 degrees at fast (hand run
on a working copy), and a larger resistor rings the output after a step
(section 3.24).

11.3 Headroom
-------------

The following table gives one buffer at 1.14 V at the bottom (0.10 V) and top
(0.50 V) of the input range, with the least VDS - VDSsat of each device over
the DC sweep and the tracking period (headroom bench, schematic, CI run on
commit 99eb1e7 at the four corners, and hand runs with ``--at temp=125`` on
commit 8c35d64, whose circuits differ only in comments, at 125 C). All values are in mV.

=======================  ==========  ==========  ==========  ==========  ==========  ==========
Figure (mV)              tt          slow        fast        slow_cold   ff, 125 C   tt, 125 C
=======================  ==========  ==========  ==========  ==========  ==========  ==========
VSG1, bottom / top       436 / 431   423 / 418   419 / 413   507 / 502   330 / 324   377 / 372
Node X, bottom / top     536 / 931   523 / 918   519 / 913   607 / 1002  430 / 824   477 / 872
Node Y                   158         174         146         161         160         167
Node G, bottom           678         680         703         615         773         725
Least margin, M1         242         179         260         338         96          138
Least margin, M2         57          30          101         13          123         76
Least margin, sink       27          8           38          58          -5          2
Least margin, cascode    197         120         278         133         256         186
Least margin, source     208         152         223         306         68          111
M1 current (uA)          220         233         214         195         254         243
=======================  ==========  ==========  ==========  ==========  ==========  ==========

At 1.26 V the least margin is 30 mV at tt, 17 mV at slow, 49 mV at fast and
63 mV at slow_cold, so the headroom row is met at both supplies at every
corner. At ff and 125 C the sink sits 5 mV inside triode at 1.14 V and 2 mV
outside it at 1.26 V. The window at the bottom of the range at ff and 125 C
holds M1's VDSsat of 175 mV, the sink's of 162 mV and 95 mV to share, and M1
takes most of it, because its drain-source margin sets the static third
harmonic there (section 11.5).

11.4 Current budget
-------------------

The following table gives the supply current at tt, 1.2 V and 27 C, by branch,
from an operating-point print of the bias block and one buffer at the middle
of the input range (schematic), and the track_hold bench's average supply
current on the extracted core (``signoff sim`` on commit 4fa7040).

==============================  ==============  ==============
Branch (uA)                     Stacked         Folded
==============================  ==============  ==============
M2, each side                   263             220
Shifter source, each side       130             100
Bias block                      65              125
IREF                            20              20
Clocks, switches and the rest   56              58
Total, track_hold bench         925             843
==============================  ==============  ==============

The stacked figures are those of section 10.4. In the folded buffer the
shifter current returns through the cascode into the sink, so each side
draws the sink's 320 uA, M1's 220 uA through M2 and the shifter's 100 uA
through its source. The bias block draws the PS diode's 100 uA, which
speeds the wake-up (section 3.26), and the NC branch's 25 uA, and the
replica string and the NS line are gone. The
last row is the rest of the measured total, which also holds the change of
the buffers' currents with the full-scale tone.

11.5 Attempts
-------------

The fold was sized on the rows of 125 C with fast and typical transistors
(sfdr_hot, settling_hot) and the four sign-off corners together, in the
following steps, each against the one before. Figures marked s are hand runs
of the project's decks through ``signoff sim --schematic`` on working copies,
those marked x the same benches on the extracted core. Settling is in mV and
SFDR in dB, and ff 125 and tt 125 are at 125 C and 1.26 V.

==  =============================================  ==========================  ==========================
No  Change                                         Settling                    SFDR
==  =============================================  ==========================  ==========================
0   stacked buffer of section 10 (commit           0.64 ff 125, 1.23 tt 125    58.2 ff 125 (x)
    8cf6042)                                       (x)
1   cascode folded, node Y from a cascode          0.69 tt, 0.52 slow, 0.45    72.0 tt, 60.2 tt 125,
    replica on a resistor at 0.19 V, 1.63 pF       fast, 0.57 slow_cold, 0.90  49.4 ff 125 (s)
    with 0.78 kohm at node Z, common mode 0.24 V   tt 125 (s)
1b  as 1 with 0.39 kohm in series                  0.29 tt, 0.42 slow, 0.39    60.4 tt 125, 49.4 ff 125
                                                   fast, 0.29 slow_cold, 0.32  (s)
                                                   tt 125, 0.25 ff 125 (s)
2   common mode 0.30 V, M1 at L = 0.3 um           0.28 tt, 0.37 fast (s)      75.1 tt, 74.0 slow, 73.3
                                                                               fast, 75.6 slow_cold, 66.9
                                                                               tt 125, 58.5 ff 125 (s)
3   reference through a cascode diode into the     0.27 tt, 0.32 slow, 0.49    77.0 tt, 75.7 slow, 75.9
    sink diode, PS cascoded, NS removed, node Y    fast, 0.19 slow_cold, 0.36  fast, 79.0 slow_cold,
    at 0.16 V, 1.35 pF at node Z                   tt 125, 0.49 ff 125 (x)     63.8 ff 125 (x)
4   cross-coupled gate capacitors 20 fF            0.14 tt, 0.23 slow, 0.31    76.2 tt, 75.0 slow, 75.2
                                                   fast, 0.10 slow_cold, 0.23  fast, 79.7 slow_cold,
                                                   tt 125, 0.32 ff 125 (x)     69.0 tt 125, 62.5 ff 125
                                                                               (x)
==  =============================================  ==========================  ==========================

Attempt 1 is the new frame. It meets SFDR at 27 C with 72 dB, but the
settling row missed at every corner from the series resistor's kick (section
3.24), and at ff and 125 C the held spectrum read 49.4 dB. A static transfer
of the whole macro at ff and 125 C (static_transfer bench, schematic, a
diagnostic) gave a third harmonic of -49.4 dB against -60.6 dB for the
stacked buffer, and the held output against the hold node was bent by
0.65 mV at the ends of the range, while the buffer's own DC sweep read
-70 dB. The error is static and sits at the bottom of the range, where M1
kept 21 mV of drain-source margin at 1.14 V and 6 mV at 1.26 V, so its VSG
follows its VSD there. Attempt 1b took the ring out and left the spectrum.

Attempt 2 moves the window. The common mode raises node X at the bottom of
the range, and the shorter M1 lowers VSG1 at the top, which M2 at ss, -40 C
needs. SFDR at ff and 125 C rose to 53.7 dB at 0.27 V and to 58.5 dB at
0.30 V, where M1 kept 59 mV at 1.26 V, and the node-X pole moved up, so the
phase margin rose by about 4 degrees at fast. A common mode of 0.32 V left
M2 22 mV into triode at ss, -40 C (headroom bench, schematic).

Attempt 3 takes node Y's rise with VDD and the mirrors' errors out. In
attempt 2 the cascode gate's branch was fed from a copy of PS that followed
VDD, so node Y rose by 15 mV at 1.26 V, and the NS line's copy carried 13 %
more than the shifter source, which M1 took. Node Y taken from the sink diode
itself made the mirrors exact but put node Y at 0.34 V at ss, -40 C and cost
about 8 dB of SFDR at tt (67.3 dB, schematic), so the resistor stayed and the
copies were cascoded instead. With node Y at 0.16 V, M1 keeps 91 mV at ff,
125 C and 1.26 V, and the sink 8 mV at slow. On the extracted core every
SFDR figure was met, and settling missed at fast and at ff and 125 C, from
the switch's memory (section 3.25).

Attempt 4 sizes the cross-coupled capacitors on the extracted core, and every
figure of the hot rows and the four sign-off corners is met. The least
margins are 0.087 mV of settling at fast and 0.54 dB of SFDR at ff and 125 C.
With 15 fF the settling margin at fast was 0.014 mV, and with 10 fF settling
missed there while SFDR at ff and 125 C kept 1.8 dB (extracted core).

11.6 Crossings
--------------

``make crossings`` ran the headroom, fvf_loop, settle and track_hold benches
once at each crossing, outside CI, on commit 99eb1e7 with the core
extracted, each bench at the crossing's own supply and temperature (the
headroom bench at both supplies). The following table gives the results.
Figures in brackets miss their row.

============  =======  ====  ====  ===============  ============  ========  ====
Crossing      Process  VDD   Temp  Headroom (mV)    Phase margin  Settling  SFDR
                       (V)   (C)   1.14 V / 1.26 V  (deg)         (mV)      (dB)
============  =======  ====  ====  ===============  ============  ========  ====
ff_hot_low    ff       1.14  125   9.8 / 17.3       61.5          0.234     63.0
tt_hot_low    tt       1.14  125   1.5 / 9.4        61.2          0.182     70.0
tt_hot_high   tt       1.26  125   1.5 / 9.4        60.6          0.225     68.3
sf_cold_low   sf       1.14  -40   48.2 / 49.3      60.2          0.070     78.0
sf_cold_high  sf       1.26  -40   48.2 / 49.3      59.6          0.149     76.9
sf_hot_low    sf       1.14  125   2.4 / 10.2       59.0          0.154     68.0
sf_hot_high   sf       1.26  125   2.4 / 10.2       58.1          0.172     66.3
fs_cold_low   fs       1.14  -40   30.5 / 51.2      63.9          0.128     79.3
fs_cold_high  fs       1.26  -40   30.5 / 51.2      63.7          0.227     78.6
fs_hot_low    fs       1.14  125   1.0 / 9.1        62.4          0.178     71.4
fs_hot_high   fs       1.26  125   1.0 / 9.1        61.9          0.221     69.7
ss_low_rc     ss, bcs  1.14  125   [-19.8 / -11.7]  58.3          0.144     76.1
ff_high_rc    ff, wcs  1.26  -40   67.2 / 69.0      65.8          0.192     73.9
============  =======  ====  ====  ===============  ============  ========  ====

Settling, SFDR and the loop meet their rows at every crossing, so
crossing_settling leaves signoff/pending. The headroom row misses at ss,
125 C with low R and C, where the sink at node Y sits 20 mV inside triode at
1.14 V. Node Y is the replica resistor's drop, so it falls with the
resistor, while the sink's VDSsat at 125 C does not. An 8 kohm resistor
would give the sink about 14 mV more and cost SFDR at ff and 125 C (60.1 dB
against 62.5 dB, schematic, hand runs of attempt 3), so the case stays
listed as crossing_headroom. SFDR and settling hold there (76.1 dB and
0.144 mV). The sink at tt, fs and sf at 125 C keeps 1.0 mV to 2.4 mV at 1.14 V.
The record runs ff_hot_low with typical passives, so its 9.8 mV is not the
fast corner's figure: with the fast corner's low R and C the sink sits 5 mV
inside triode at ff, 125 C and 1.14 V (design review H2), which
crossing_headroom lists too.

11.7 Whole run
--------------

The CI run on commit 99eb1e7 (``.ci/run`` on a fresh clone with an empty
HOME and only the system and tool directories on PATH, extracted core, 28 min
53 s on 8 cores) gives the figures of the following table. An earlier run on
commit 8c35d64, with the drawn core's sign-off after the macro's and the Ib
mirror fault aimed at settling, gave the same values in 32 min 12 s. Every row of the specification is met at
every corner but the model's agreement, and the hot rows are met at 125 C.

===========================  =========  =========  =========  ==========  ==========  ==========
Figure                       tt         slow       fast       slow_cold   ff, 125 C   tt, 125 C
                                                                          1.26 V      1.26 V
===========================  =========  =========  =========  ==========  ==========  ==========
Settling (mV)                0.140      0.228      0.313      0.103       0.319       0.225
SFDR (dB)                    76.23      74.96      75.21      79.74       62.54       not run
SNDR (dB)                    76.22      74.93      75.21      79.34       not run     not run
Phase margin (deg)           61.8       63.8       59.1       65.6        not run     not run
Hold noise at 125 C (uV)     225.8      214.7      238.7      214.7       -           -
First sample after READY     0.044      0.100      0.046      0.078       not run     not run
(mV)
Headroom, 1.14 V (mV)        27.1       7.9        38.0       13.3        not run     not run
===========================  =========  =========  =========  ==========  ==========  ==========

The five mismatch samples at tt read 76.0 dB to 76.3 dB of SFDR, the active
current at tt is 0.768 mA, and the power-down current at fast and 125 C is
2.98 uA. The planted faults are all caught: the bypass capacitor returned to
VDD and the halved Ib mirror fail phase_margin, M1's well on VDD fails lvs,
and the early READY fails the sequencer testbench. At ss and -40 C the long
benches now reach their operating point by gmin stepping, without the
transient fallback.

11.8 Beyond the benches' own cases
----------------------------------

The settle bench with the full-scale step 3 ns into the track phase instead
of 0.5 ns reads 0.33 mV at tt, 0.56 mV at slow, 0.20 mV at fast and 0.29 mV
at slow_cold (hand runs on a copy of the deck, schematic, commit 8c35d64).
The stacked buffer read 0.55 mV at tt and 0.44 mV at slow_cold there
(section 10.9). GB is least at slow (88.7 MHz), where the charge that the
step leaves on node Z has the least time to return before the hold edge. The case stays listed in
signoff/pending as settling_step_position.

11.9 Whole run with the 100 uA shifter line
-------------------------------------------

The CI run on commit 785cade (``.ci/run`` on a fresh clone with an empty
HOME and only the system and tool directories on PATH, extracted core) gives
the figures of the following table, with the shifter line at 100 uA
(section 3.26) and the model's step tables from settled levels (section
3.27). Every row of the specification is met at every corner but the
model's agreement, which misses at slow_cold, and the hot rows are met at
125 C.

===========================  =========  =========  =========  ==========  ==========  ==========
Figure                       tt         slow       fast       slow_cold   ff, 125 C   tt, 125 C
                                                                          1.26 V      1.26 V
===========================  =========  =========  =========  ==========  ==========  ==========
Settling (mV)                0.106      0.192      0.285      0.065       0.282       0.189
SFDR (dB)                    76.36      75.21      75.41      80.73       62.51       not run
SNDR (dB)                    76.35      75.19      75.40      80.19       not run     not run
Phase margin (deg)           60.5       62.4       57.8       64.5        not run     not run
Hold noise at 125 C (uV)     225.8      214.7      238.7      214.7       -           -
First sample after READY     0.003      0.045      0.011      0.023       not run     not run
(mV)
Headroom, 1.14 V (mV)        25.2       7.9        29.0       13.3        not run     not run
Model against transistors    1.18       1.95       0.25       [3.48]      -           -
(dB)
===========================  =========  =========  =========  ==========  ==========  ==========

Against the run on commit 99eb1e7 (section 11.7) settling is better at
every corner, by 0.03 mV to 0.04 mV, and the phase margin is 1.1 to 1.4
degrees lower at every corner. The five mismatch samples at tt read 76.3 dB to
76.6 dB of SFDR, the active current at tt is 0.843 mA and the power-down
current at fast and 125 C is 3.08 uA. The planted faults are all caught. At
slow_cold the track_hold, feedthrough and wake benches, and the headroom
bench at 1.26 V, start from ngspice's transient fallback again (section
3.28). The run took 57 min 17 s on
8 cores, against 29 min 1 s for commit 4c27ff1 in an earlier run, and its
extracted track_hold runs took 23 to 25 minutes each. The settle bench at
tt, 125 C and 1.26 V on the extracted core took 7.3 min on commit 785cade
and 7.5 min on commit 4c27ff1, run side by side with nothing else on the
machine (``signoff sim``), so the change does not account for the longer
run.

11.10 Whole run with the model's benches mended
-----------------------------------------------

The CI run on commit b138202 (``.ci/run`` on a fresh clone with an empty
HOME, only the system and tool directories on PATH and the locked limits
beside it, extracted core) holds the model benches of sections 3.29 and
3.30 and the nodesets of section 3.28. Against the run on commit 785cade
(section 11.9) the model reads 1.32 dB off the transistors at tt, 2.53 dB
at slow, 1.30 dB at fast and 1.41 dB at slow_cold, so every row of the
specification is met at every corner, and ``signoff run
signoff/ilium_track.toml`` ends SIGNOFF PASS. SFDR moved by 0.05 dB or less
and settling by 0.001 mV or less, the headroom bench at slow_cold and
1.26 V reads 55.2 mV against 68.4 mV (section 3.28), and every other figure
is unchanged. The planted faults are all caught, signoff notes the
transient fallback for the wake bench alone, and the drawn core's own
configuration ends SIGNOFF OPEN on its settling row. The run took 64 min
36 s on 8 cores, 63 min of it in the sign-off's spec check.
