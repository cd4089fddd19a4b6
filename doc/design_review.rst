.. ==============================================================================
.. design_review.rst   findings against the plan and where each is covered
.. ==============================================================================

=========================
ilium-track design review
=========================

1 Scope
=======

The findings come from reading the plan of the macro against the
specification and working concrete cases through it on paper. Nothing was
simulated in that reading. Each finding below that held for the plan is listed
with its severity, the change made and the bench or run that covers it. No
limit of the specification was eased.

2 First review
==============

The findings of the first review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - In sleep the replica branch (diode, string, diode) put the supply
       across its resistor, 92 uA to 275 uA at ff, 125 C, 1.26 V.
     - high
     - Series switches at both ends of the replica, every static path holds
       two off devices, every gate is clamped to its rail.
     - pd_current bench; branch currents of a power-down operating point in
       the design notes.
   * - R2
     - The loop budget gave 53.5 degrees with ideal poles, and the node-X
       pole in hold was lower than gm1/Cx.
     - high
     - Node-X pole taken in hold, compensation at node G, M1 at 250 uA.
     - fvf_loop bench, in hold and in track, at three input levels.
   * - R3
     - Node G slews through the shifter resistor after each full-scale step,
       and node Y swings far more than the DC margins show.
     - high
     - Shifter of 2.5 kohm, a full-scale step run at typical, and a headroom
       figure taken over a tracking period as well as a DC sweep.
     - settle bench; tracking transient of the headroom bench.
   * - R4
     - The floating hold node takes in the buffer's unsettled state at the
       hold edge, which a settle figure against its own final value misses.
     - high
     - The settle figure is the larger of the error against the 60 ns value
       and the error against a long-track reference (see S2).
     - settle bench; track_hold bench.
   * - R5
     - Node Y followed an NMOS threshold while M1 follows a PMOS one, so the
       sf corner took M1's margin.
     - medium
     - The replica's lower element is a diode PMOS matched to M1 in length and
       well, at an eighth of M1's density.
     - headroom, fvf_loop and settle benches at the sf and fs crossings
       (design notes, section 6.4); the sf crossing at 125 C misses headroom
       at the sinks, listed in signoff/pending.
   * - R6
     - A low or changed COUNT raised READY too early or after a 5-bit wrap.
     - medium
     - COUNT is latched at the release, READY rises when the counter reaches
       the larger of COUNT and a floor, by a greater-or-equal compare.
     - wake bench at the floor with PD before and after a rising CLK edge;
       sequencer bench (self-checking testbench over every COUNT and reset
       test) with the planted fault tests/faults/ready_early.patch.
   * - R7
     - A 0.4 pF boost capacitor gave too little gate drive and a large
       resistance spread.
     - medium
     - Boost capacitor of 1 pF, protection cascode in the gate discharge
       path, device stress within the kit's ratings.
     - track_hold bench prints the largest VDS and VGS of the switch devices
       (1.378 V at fast on the schematic with the boost-plate capacitor of
       F6); switch runs in the design notes.
   * - R8
     - Power-down current did not count the sequencer.
     - medium
     - The pd_current bench carries the sequencer as the kit's standard-cell
       transistors, CLK static low and high.
     - pd_current bench.
   * - R9
     - The plain 2kT/C formula undercounts the sampled noise and would miss
       the one-unit hold capacitor fault.
     - medium
     - 2kT Ctrack/Chold^2 with both capacitances measured by .ac at the
       corner.
     - hold_noise bench. The one-unit fault was not planted, because the core
       is drawn and a patch to its schematic is not simulated. The circuit
       fault that moves the model is the Ib mirror slip (design notes,
       section 8.5).
   * - R10
     - A single fixed sink would carry the varying shifter current and starve
       M1.
     - medium
     - The replica current is mirrored into node G and out of node Y by its
       own cascoded sink.
     - headroom bench prints the drain current of M1.
   * - R11
     - Smaller budget errors (track window, clock current, READY count).
     - low
     - Corrected in the budget table.
     - track_hold and wake benches.

3 Second review
===============

A second reading of the plan gave three more cases. Each held for the plan
and is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A controller keeps IREF on in sleep, so the clamp sinks 20 uA, while a
       bench that removes IREF hides it. A reference that restarts late after
       PD falls leaves the first sample unbiased.
     - high
     - Two PMOS switches block IREF at the pin in sleep. Every bench feeds
       IREF from VDD through a source with finite compliance and keeps it on,
       so the pin current is part of the supply current.
     - pd_current bench (ipd_ua includes the pin current); wake bench.
   * - S2
     - A hold-edge error is present at 8 ns and at 60 ns alike, so a settle
       figure against the 60 ns value alone reads near zero.
     - medium
     - settle_error_mv is the larger of the error against the 60 ns value and
       the error against a long-track reference, taken 8 ns after its own
       hold edge, for a rising and a falling step.
     - settle bench.
   * - S3
     - Phase margin was taken at the common mode only, while a sample at the
       bottom of the range leaves M1 near the edge of saturation.
     - medium
     - fvf_loop runs at the bottom, middle and top of the input range, in
       track and in hold, and reports the least margin.
     - fvf_loop bench.

4 Review of the first cut
=========================

The first cut was read as netlists, benches and waveforms after it landed,
and each finding names the run that showed it. The findings are listed in
the following table with the change made and the run or row that covers it.
Figures are on the schematic unless the extracted core is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The window at 1.14 V was too narrow at both ends: headroom read
       -71.4 mV for M2 at slow_cold and -70.9 mV for the Ib-sink cascode at
       slow.
     - high
     - Common mode 0.24 V, sink cascodes removed, replica string of six and
       a half units against a mirror ratio of eight. Least margin 22 mV at
       slow_cold (M2) and 23 mV at slow (sinks). Budget table in the design
       notes, section 6.1.
     - headroom row at both supplies and every corner, now over every device
       at nodes X, Y and G; crossings in the design notes, section 6.4.
   * - D2
     - The error at the hold edge was frozen into the sample: 7.75 mV at tt
       and 13.3 mV at slow.
     - high
     - Nine recorded attempts (design notes, section 6.3). The design reads
       1.17 mV at tt and 8.21 mV at slow on the extracted core. The settle
       bench now prints node X's error at the hold edge and the coupling
       ratio (0.34 at tt, extracted). Not closed.
     - settling row, pending with its best figures.
   * - D3
     - SFDR was set by recovery and clipping, 38.4 dB at slow_cold.
     - high
     - Clipping removed with D1. On the extracted core SFDR reads 62.9 dB at
       tt and 55.5 dB to 60.6 dB at the other corners, and the five mismatch
       samples at tt read 62.6 dB or more. A static transfer run through the
       whole macro separates the static part (design notes, section 6.5).
       Not closed at slow, fast and slow_cold.
     - sfdr row, pending with its best figures; sfdr_mismatch row, met;
       static_transfer bench through ``make static``.
   * - D4
     - Hold noise was met by 0.6 uV, and only from 1 MHz up.
     - medium
     - The bench integrates from 12.2 kHz (fs/4096). The shifter source is
       twice as long, which cut the buffer's noise from 242 uV to 213 uV.
       234.9 uV at fast and 125 C.
     - hold_noise row.
   * - D5
     - Phase margin was 55.6 degrees at fast.
     - medium
     - With 3 pF at node G and no sink cascodes the least margin is
       58.4 degrees (slow_cold), and at least 59.4 degrees at every
       crossing.
     - phase_margin row; fvf_loop at the crossings.
   * - D6
     - Feedthrough on the schematic saw no wiring.
     - low
     - The stretch row is read on the extracted core, where it reads
       -43.5 dBc at tt against -114 dBc on the schematic: the switch's wiring
       adds 12 fF from each input to its hold node. Not closed.
     - feedthrough row on the extracted core; listed in signoff/pending.

5 Review of the corner changes
==============================

The changes of the corner work (common mode 0.24 V, sink cascodes removed,
replica string of six and a half units, shifter of 3.5 kohm, 3 pF at node G,
longer shifter source) changed the architecture, so the changed netlists were
given with the specification alone to one reviewer who had no part in the
design. The reviewer ran ngspice decks of its own at the corners and the
crossings and reported the findings in the following table. Figures are the
reviewer's unless the fix names a project bench.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - At ff and 125 C node Y sits at 0.14 V, so the Ib sink (-35 mV), the
       shifter sink (-55 mV) and, at 1.26 V, the shifter source (-17 mV)
       leave saturation, and the loop gain falls from 21 dB to 6 dB. The sf
       crossing at 125 C misses by up to 18 mV.
     - high
     - None yet. The crossing run of the design notes, section 6.4, shows the
       same misses. Wider sinks made it worse (section 6.4). A bound on node Y
       from a VDSsat reference instead of the weak-inversion replica is the
       next step.
     - crossings in the design notes; listed in signoff/pending.
   * - F2
     - The specification asks for a cascode Ib source, and the change removed
       the cascode. The conductance at node Y rose to 280 uS and the loop
       gain fell from about 37 dB to 21 dB at tt.
     - high
     - None yet. With the cascode the window at 1.14 V closes (design notes,
       section 6.2). Listed as a cell of the specification not built as
       asked.
     - signoff/pending.
   * - F3
     - Settling misses 0.4 mV at every corner (0.80 mV tt, 2.14 mV slow,
       4.73 mV at ff and 125 C with the reviewer's own bench).
     - high
     - None beyond the attempts of the design notes, section 6.3.
     - settling row, pending.
   * - F4
     - SFDR misses at slow (57.1 dB), and the third harmonic is made on the
       hold node: node Y swings from 0.07 V to 0.51 V while the buffer
       recovers, and M1's gate carries it into the floating hold node.
     - high
     - None yet. A cascode at M1's drain or a clamp on node Y, and less gate
       capacitance against the hold capacitor, are the candidates.
     - sfdr row, pending.
   * - F5
     - The uncascoded sinks mirror their references with +10 % (tt) to
       +18 % (ss, -40 C) error, so M1 carries 287 uA to 306 uA, and the
       reference cascodes sit in triode at 125 C.
     - medium
     - None yet. The headroom bench prints M1's current (267 uA to 304 uA).
       The active current row is met at 0.93 mA.
     - headroom bench; active_current row; listed in signoff/pending.
   * - F6
     - The pass-gate pull-down of the switch saw 1.506 V at ff, 125 C and
       1.26 V, and the bottom plate went to -0.3 V at every hold edge.
     - medium
     - Fixed: 0.25 pF from the bottom plate to VSS (design notes,
       section 3.13). The track_hold bench at fast reads 1.378 V.
     - track_hold bench, switch_vds_max_v. The ff, 125 C crossing was not
       run again with the fix.
   * - F7
     - At ff, 125 C the held node at the bottom of the range sits at 0.010 V
       after the pedestal, and the open switch leaks 42 nA, about 0.2 mV of
       droop in 7.5 ns.
     - low
     - None yet. A common mode nearer 0.27 V would cut it, against M2's
       margin at slow_cold.
     - listed in signoff/pending.
   * - F8
     - In sleep three paths of the switch hold one off device each (refill,
       pass and pass-gate legs), 0.27 uA of the 1.67 uA at ff, 125 C.
     - low
     - Kept as an exception, because the power-down row is met with margin
       (3.07 uA at fast and 125 C, pd_current bench).
     - pd_current row; listed in signoff/pending.
   * - F9
     - With an ideal reference source the IREF pin rises 0.29 V above VDD in
       sleep, and the 20 uA flows through the open pin switches.
     - low
     - No change to the circuit. The reference must have a compliance at or
       below VDD, as every bench's source has.
     - every bench's IREF source.

6 Review of the buffer rework
=============================

The buffer rework changed the architecture again: the Ib sink and the shifter
sink share one cascode at node Y, the compensation moves from node G to node
Y, and a capacitor bypasses the shifter resistor. The planned change was given
with the specification and the architecture alone to one reviewer who had no
part in the design. The reviewer worked the cases by hand at the worst corners
and simulated nothing. The findings are listed in the following table, with
the runs made afterwards on the design as built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - In hold the node-X pole lies near 140 MHz at slow, so a GB of 100 MHz
       to 150 MHz would leave 48 to 55 degrees before the doublet is counted.
     - high
     - Compensation of 2.5 pF at node Y sets GB to 65 MHz at slow and
       100 MHz to 120 MHz elsewhere. The least phase margin is 70 degrees
       (schematic, fvf_loop, every corner).
     - phase_margin row; fvf_loop bench.
   * - G2
     - The bypass capacitor leaves a doublet near R Cb, 7 ns to 9 ns, whose
       tail would leave 0.3 mV to 0.5 mV of differential error at the sample.
     - medium
     - The bypass was swept at every corner with the settle bench. 3 pF
       settled best. 5 pF and 8 pF were worse, because their slower tail
       outweighs its smaller size (design notes, section 10.5).
     - settling row.
   * - G3
     - Node Y has no room for a saturated cascode at 125 C. Both sink devices
       need about 0.14 V each, while M1 at the bottom of the range caps node
       Y, and a rising step pulls node Y down further.
     - high
     - Confirmed. The window at 1.14 V cannot hold both the cascode and the
       margin that M1's linearity needs (design notes, section 10.3). M1 keeps
       its margin, and the cascode runs in triode at tt and slow.
     - headroom row, listed in signoff/pending with its attempts.
   * - G4
     - At ff and 125 C the shifter source may leave saturation and lower node
       Y's resistance.
     - low
     - Confirmed at the crossings. At ff, 125 C and 1.14 V the shifter
       source and the sinks sit near triode, the loop gain falls to 2.5 dB
       and the settling misses at 0.89 mV (design notes, section 10.7). Not
       mended in this step.
     - crossing runs; crossing_headroom and crossing_settling in
       signoff/pending.
   * - G5
     - Decoupling capacitors on NB and NS add load that only the small
       replica current charges after wake-up.
     - medium
     - Confirmed by a run. With 0.5 pF on NB, NC, NS and PS at each buffer the
       settle bench at slow_cold still found node Y 150 mV off its operating
       point 180 ns after PD fell (design notes, section 3.19). The
       capacitors were dropped, because the cascode already keeps node Y off
       the sink gates.
     - wake rows; settle bench at slow_cold.
   * - G6
     - The old planted fault, compensation moved from node G to node Y, is the
       new design, and moving it back to node G would still pass.
     - low
     - The buffer's fault now returns the bypass capacitor to VDD instead of
       node Y. The phase margin falls to 33 to 37 degrees (fvf_loop on a
       patched copy, schematic).
     - tests/faults/bypass_cap_to_vdd.patch fails phase_margin.

7 Findings of the corner, layout and model work
===============================================

The corner work, the drawn core and the model were read as netlists, benches,
waveforms and documents after they landed. The findings that the buffer
rework takes up are listed in the following table, with the run that shows
each one closed or open. The findings on the layout (D11, D12) and on the
model and the documents (D13, D14) are taken up in the next steps and are
listed in signoff/pending where they touch a row.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D7
     - The loop had 20 dB of gain, because node Y's resistance (3.8 kohm)
       was no larger than the shifter's, and node Y looked like 1.15 pF at
       30 MHz through the sink gates, which put the shifter pole near GB
       (35 MHz to 61 MHz).
     - high
     - One cascode over both sinks at node Y, compensation at node Y, and a
       bypass across the shifter, which turns its pole into a doublet near
       10 MHz. Node Y reads 24 kohm at tt and fast and 52 kohm at
       slow_cold, and GB 98 MHz to 118 MHz there. At slow the cascode sits in
       triode, so node Y reads 4 kohm, the loop 21 dB and GB 66 MHz.
     - fvf_loop prints the DC loop gain, dominant pole, node Y's
       resistance and capacitance and the shifter's doublet beside GB at
       every corner (design notes, section 10.2).
   * - D8
     - The hold node takes in node X through M1's gate-source capacitance
       (coupling ratio 0.33 to 0.37) and node Y through its gate-drain
       overlap, and node X was 4.4 mV short at slow at the hold edge.
     - high
     - M1 is unchanged, because a smaller M1 takes the margin at the top of
       the range. The faster loop brings node X within 0.7 mV and node Y
       within 10 mV of their long-track values at the hold edge at every
       corner, inside the architecture's hold-edge budget, and the coupling
       ratio reads 0.29 to 0.36.
     - settle prints node X's and node Y's errors at the hold edge and the
       coupling ratio at every corner; settling row met.
   * - D9
     - After a falling step node Y fell below both sinks' VDSsat and node G
       recovered through the shifter with a time constant of 2.35 ns.
     - high
     - Node G now follows node Y through the bypass, and node Y's own
       capacitance is the compensation. The least node Y over the track
       phase after a step reads 0.19 V at tt and 0.14 V at slow, and on the
       schematic at tt the cascode loses up to 77 mV of margin on the
       falling side while it recovers. The settle figure is met at every
       corner.
     - settle prints the least node Y over the track phase (every run) and
       the sinks' margins (schematic runs).
   * - D10
     - The Ib source was not cascoded.
     - high
     - The cascode is built (cascode_ib_source left signoff/pending). It
       cannot stay saturated at 1.14 V while M1 keeps the margin that its
       linearity needs, so the headroom row misses (-105 mV at slow).
     - headroom row, listed in signoff/pending with the attempts of the
       design notes, section 10.5; crossings in section 10.7.
   * - D15
     - track_hold, feedthrough, settle and wake started from ngspice's
       transient fallback.
     - low
     - Each deck sets the sleep state by .nodeset (clock latch, phase nets,
       bias gates, the shifter line's PY, node G, hold nodes), and the
       headroom deck its hold node, so gmin stepping converges at every
       corner. The wake deck starts at zero supply from the fallback, every
       node near 0 V, and says so.
     - signoff prints its fallback note for the wake bench alone (design
       notes, section 3.28).

8 Review of the folded cascode
==============================

The fold changed the architecture once more: M1's drain enters at the
cascode's source, one sink carries M1's current and the shifter's, node Z
is the loop's high-impedance node, and node Y's level comes from a replica
of the cascode in the bias block. One reviewer who had no part in the change
read the specification and the changed netlists alone, worked the cases by
hand and simulated nothing. The findings are listed in the following table,
with the runs made on the design as built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - NB carries about 6 pF of sink gates and IREF slews it at 3.3 mV/ns,
       so by hand the bias needs about 150 ns after PD falls, and the first
       sample would come near 215 ns.
     - high
     - Shifter line at 100 uA, so PS falls in about 22 ns; after a supply
       ramp the first sample reads 0.045 mV at most (design notes, section
       3.26).
     - wake rows, from a supply ramp.
   * - H2
     - Node Y is placed by a resistor, so at 125 C with low resistance it
       lies at or below the sink's VDSsat floor, and the sink loses current.
     - medium
     - Node Y is kept low, because M1's margin at the bottom of the range
       sets SFDR at ff and 125 C. The sink keeps 8 mV at slow, and with low
       R and C at 125 C it sits 5 mV inside triode at ff and 20 mV at ss
       (1.14 V).
     - headroom row at every corner (met); crossing_headroom in
       signoff/pending.
   * - H3
     - A full-scale step cuts the cascode off, and node Z then slews at the
       shifter current, so a step late in the track phase cannot settle.
     - medium
     - The step at the start of the track phase settles at every corner on
       the extracted core. A later step stays listed.
     - settling and settling_hot rows; settling_step_position in
       signoff/pending.
   * - H4
     - The IREF pin sits two gate-source voltages above VSS, up to about
       0.8 V at ss, -40 C and 1.14 V.
     - low
     - The pin voltage is 0.51 V to 0.81 V (operating-point print, schematic)
       and is given in the datasheet's pin table. The pin's source stays at
       or below VDD, so the pin switch's well is never forward-biased.
     - datasheet, section 3.

9 Findings against landed designs
=================================

The rows in the following table were found against a landed design and are
closed as given.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - Fast and typical transistors at 125 C put the stacked cascode in
       triode: loop gain 10 dB or less, settling 1.23 mV, SFDR 58.2 dB.
     - high
     - Cascode folded.
     - sfdr_hot and settling_hot rows.
   * - E2
     - The output range and the settling row were given without the
       conditions they hold under.
     - low
     - Range over the corners from the headroom bench, step position named.
     - README and datasheet pin and results tables.
   * - E3
     - The folded buffer's model read 3.81 dB off the transistors at tt.
     - low
     - Benches hold the core's 20 fF capacitors, step tables start from
       settled levels, and the sampling instant follows the tone's previous
       sample.
     - model_agreement row at every corner.
