.. ==============================================================================
.. datasheet.rst   ilium-track track-and-hold macro datasheet
.. ==============================================================================

=======================================
ilium-track differential track-and-hold
=======================================

1 Description
=============

ilium-track is a differential track-and-hold macro for a 10-bit SAR ADC on
IHP SG13G2 with the 1.2 V sg13_lv devices. It samples at 50 MS/s from one
supply of 1.14 V to 1.26 V over -40 C to 125 C. Each side has a bootstrapped
NMOS switch that samples onto 1.5 pF of cap_cmim, followed by a PMOS flipped
voltage follower (FVF) that drives 1 pF of SAR DAC load. The FVF's cascode
Ib source is folded, so that one VDSsat lies under M1's drain and every device
of the buffer stays saturated at 1.14 V at the four corners of section 4, and
the loop is compensated at the cascode's drain. A power-down input stops every static
current path, and a wake-up sequencer raises READY a set number of clock
cycles after PD falls, ahead of the first good held sample.

Every figure in this datasheet names its source: the Python model
(ilium/model.py, parameters from block benches at the same corner), the
schematic, or the extracted layout of the core (both switches, the hold
capacitors and both buffers, with bias and clock_phases as schematics).

2 Block diagram
===============

::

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

3 Pins
======

The macro has the pins in the following table.

==========  ==============  ==================================  ==================================
Pin         Direction       Level                               Function
==========  ==============  ==================================  ==================================
VDD, VSS    supply          1.14 V to 1.26 V                    analog and logic supply, ground
INP, INN    analog input    0.30 V common mode, 0.8 Vpp diff.   inputs, each through 100 ohm
OUTP, OUTN  analog output   0.52 V to 1.00 V (see below)        held outputs, 1 pF each
CLK         logic input     VDD                                 50 MHz, hold edge on the fall
PD          logic input     VDD                                 power-down, active high
IREF        analog input    20 uA into the pin at 0.51 V to     reference current
                            0.81 V
COUNT[4:0]  logic input     VDD                                 wake-up count in CLK cycles
READY       logic output    VDD                                 high from the end of the count
==========  ==============  ==================================  ==================================

The output range is the lowest and highest output at the ends of the input
range over tt, slow, fast and slow_cold at 1.14 V and 1.26 V (headroom bench,
op_bottom_x_v and op_top_x_v, schematic, CI run on commit b138202). The IREF pin's
voltage comes from an operating-point print of the bias block (schematic).

4 Operating conditions
======================

The macro is specified over the conditions in the following table. The
corners of the electrical characteristics are tt (1.2 V, 27 C), slow (ss,
1.14 V, 125 C, high R and C), fast (ff, 1.26 V, -40 C, low R and C) and
slow_cold (ss, 1.14 V, -40 C, high R and C).

==============================  =====================  ======================================
Condition                       Value                  Note
==============================  =====================  ======================================
Supply VDD                      1.14 V to 1.26 V
Temperature                     -40 C to 125 C
Sample clock                    50 MHz                 100 ps edges through 50 ohm in benches
Input common mode               0.30 V
Input swing                     0.8 Vpp differential   0.10 V to 0.50 V on each side
Source resistance               100 ohm per side
Load                            1 pF per side          SAR DAC
Reference current               20 uA                  switched off by the system in sleep
==============================  =====================  ======================================

5 Electrical characteristics
============================

The settling figure is for a full-scale step 0.5 ns after the track phase
starts, and a step later in the track phase is covered in section 9.

.. include:: datasheet_tables.rst

The model's figures at each corner are given in the following table (model
bench of the same run, block benches and transistor run on the schematic
cells). SFDR is taken from the noise-free held record, and SNDR with the
sampled kT/C and the buffers' .noise added at the corner's temperature.
Each entry of the model's step tables is one step from a settled level, and
the sampling instant is read after the tone's own sample before, as in the
held record. The model is rebuilt from its equations in a later step.

==========  ===============  ===============  ===============  ==========  ==========  ==========
Corner      Transistor SFDR  Model SFDR       Model SNDR       Difference  Model       Model
            (dB, 64 points)  (dB, 64 / 4096)  (dB, 64 / 4096)  (dB)        noise (uV)  settling
                                                                                       (mV)
==========  ===============  ===============  ===============  ==========  ==========  ==========
tt          75.83            77.16 / 77.17    64.38 / 62.91    1.32        196.9       0.13
slow        74.08            71.55 / 71.54    63.31 / 61.87    2.53        214.4       0.20
fast        74.83            76.13 / 76.14    64.79 / 63.39    1.30        184.6       0.12
slow_cold   77.79            76.38 / 76.39    65.89 / 64.28    1.41        166.0       0.05
==========  ===============  ===============  ===============  ==========  ==========  ==========

The transistor column is the model bench's own whole-macro run on the
schematic cells, so it differs a little from the track_hold row, which holds
the extracted core. The 4096-point figures are at bin 1983 (24.21 MHz). The
model's settling is the differential error of a full-scale step from its step
tables.

6 Typical curves
================

The model's 4096-point spectrum of a full-scale 24.2 MHz input at tt and at
its corner of least SFDR (``make model-records``):

.. image:: img/model_spectrum_4096.png

The model's SFDR against input frequency and amplitude at every corner
(``make model-records``, tables in model_records.rst):

.. image:: img/model_sfdr_frequency.png

.. image:: img/model_sfdr_amplitude.png

The settle waveform of a full-scale step at tt on the extracted core (settle
bench of the run of section 5, drawn as ``make records`` draws it). The dashed lines mark the hold edge and the
sampling instant 8 ns later.

.. image:: img/settle_tt.png

The FVF loop gain at tt with the loop broken at the gate of M2 (fvf_loop
bench, schematic, of the run of section 5, drawn as ``make records`` draws
it):

.. image:: img/loop_tt.png

7 Power-down and wake-up
========================

A high PD clears the sequencer, turns BIAS_EN low and clamps every bias gate
to its rail. The supply current in power-down is in the table of section 5
(pd_current, fast corner at 125 C, with the sequencer as kit standard-cell
transistors). BIAS_EN follows PD without a register, so the bias settles while
the counter waits. READY rises on CLK edge N + 2 after edge 0, the first
rising edge that samples PD low, with N = max(COUNT, 5). The following table
gives READY by COUNT at 50 MHz, from PD falling.

============  ====  ==================  ==============================
COUNT         N     READY on edge       PD falling to READY (ns)
============  ====  ==================  ==============================
0 to 5        5     7                   140 to 160
6             6     8                   160 to 180
7             7     9                   180 to 200
8             8     10                  200 to 220
16            16    18                  360 to 380
31            31    33                  660 to 680
============  ====  ==================  ==============================

The wake-up row takes the least COUNT. PD falling to the first good held
sample after READY and that sample's error against steady state are in the
table of section 5 (wake bench, extracted core). The bench wakes the macro
twice. The first wake follows a 10 ns supply ramp with PD high, the sleep
state that leaves node Y highest, and PD falls 1 ns before a rising CLK
edge, so READY comes 141 ns after PD, the earliest at the count floor. The
second follows a sleep from the active state, and PD falls 0.2 ns after a
rising edge, so READY comes 160 ns after PD, the latest. The sequencer's own testbench checks READY
against COUNT for every COUNT from 0 to 31 (sequencer bench, RTL).

8 Layout
========

The core is drawn by layout/track_hold_core.tcl from the kit's device
generators, with the two sides mirrored about the vertical axis and the
twelve hold units in one common-centroid array. It measures 231.0 um by
228.8 um (52,848 um2), has no DRC error and matches its schematic in LVS
(``signoff run signoff/track_hold_core.toml`` in the CI run of section 5).
The bias, the clock phases
and the sequencer are not drawn. The sequencer is placed and routed alone by
the kit's stock flow (flow bench).

.. image:: img/layout_core.png

9 Rows not met
==============

Every row of the specification is met at every corner in the run of section
5. The stretch row in the following table, which gates nothing, is not met;
its cause stands in signoff/pending as feedthrough_extracted.

=============================  ===============  =====================  =====================  ==============
Row                            Limit            Best figure            Worst figure           Source
=============================  ===============  =====================  =====================  ==============
Feedthrough, stretch           at most -66 dBc  -44.25 dBc, slow_cold  -42.85 dBc, fast       extracted core
=============================  ===============  =====================  =====================  ==============

The drawn core's own settling row is open only because bias and
clock_phases are not drawn. A full-scale step 3 ns into the track phase
instead of 0.5 ns settles to 0.56 mV at slow (schematic hand run, design
notes, section 11.8), so the settling figure holds for a step early in the
track phase. At 125 C with low R and C the sink at node Y sits inside
triode at 1.14 V: 20 mV at ss and 5 mV at ff (crossings record, design
notes, section 11.6, and design review H2). Those cases, the switch's
leakage and sleep paths, the interdigitated M1 devices and the rebuild of
the model from its equations are listed in signoff/pending.
