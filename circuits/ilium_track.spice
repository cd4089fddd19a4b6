* ==============================================================================
* ilium_track.spice   track-and-hold macro with bias, clocks and sequencer
* ==============================================================================
* The sequencer view (co-simulated RTL or standard-cell transistors) is
* included by the testbench.

.subckt ilium_track VDD VSS INP INN OUTP OUTN CLK PD IREF COUNT4 COUNT3 COUNT2 COUNT1 COUNT0 READY

xbias VDD  VSS  IREF BIAS_EN PDB NB   NC   PS   bias
xclk  VDD  VSS  CLK  PDB  TRACK TRACK_B HOLD HOLD_B clock_phases
xcore VDD  VSS  INP  INN  OUTP OUTN TRACK TRACK_B HOLD HOLD_B NB NC PS PDB track_hold_core
xseq  VDD  VSS  CLK  PD   COUNT4 COUNT3 COUNT2 COUNT1 COUNT0 READY BIAS_EN wake_sequencer

.ends ilium_track
