* ==============================================================================
* track_hold_core.spice   both switches, hold capacitors and buffers
* ==============================================================================

.subckt track_hold_core VDD VSS INP INN OUTP OUTN TRACK TRACK_B HOLD HOLD_B NB NC PS PDB

* ------------------------------------------------------------------------------
* Positive side
* ------------------------------------------------------------------------------
xswp  VDD  VSS  INP  HP   TRACK TRACK_B HOLD HOLD_B SGP bootstrap_switch
xchp1  HP   VSS  cap_cmim w=12.86u l=12.86u                     $ 0.25 pF units, sampled noise near 90 uVrms diff at 125 C
xchp2  HP   VSS  cap_cmim w=12.86u l=12.86u
xchp3  HP   VSS  cap_cmim w=12.86u l=12.86u
xchp4  HP   VSS  cap_cmim w=12.86u l=12.86u
xchp5  HP   VSS  cap_cmim w=12.86u l=12.86u
xchp6  HP   VSS  cap_cmim w=12.86u l=12.86u
xbufp VDD  VSS  HP   OUTP GP   GP   NB   NC   PS   PDB  fvf_buffer

* ------------------------------------------------------------------------------
* Negative side
* ------------------------------------------------------------------------------
xswn  VDD  VSS  INN  HN   TRACK TRACK_B HOLD HOLD_B SGN bootstrap_switch
xchn1  HN   VSS  cap_cmim w=12.86u l=12.86u                     $ 0.25 pF units, sampled noise near 90 uVrms diff at 125 C
xchn2  HN   VSS  cap_cmim w=12.86u l=12.86u
xchn3  HN   VSS  cap_cmim w=12.86u l=12.86u
xchn4  HN   VSS  cap_cmim w=12.86u l=12.86u
xchn5  HN   VSS  cap_cmim w=12.86u l=12.86u
xchn6  HN   VSS  cap_cmim w=12.86u l=12.86u
xbufn VDD  VSS  HN   OUTN GN   GN   NB   NC   PS   PDB  fvf_buffer

* ------------------------------------------------------------------------------
* Cross-coupled gate capacitors
* ------------------------------------------------------------------------------
* In hold each switch gate sits at VSS and its overlap holds a charge set by
* the last held value, which the boost capacitor shares at the next track
* start, so the next pedestal remembers the last sample. A capacitor from each
* gate to the other side's hold node takes the opposite charge and cancels
* most of that memory in the differential output.
xcxp  SGP  HN   cap_cmim w=3.6u l=3.6u                          $ 20 fF, sized on the extracted core, where the gate wiring adds to the overlap
xcxn  SGN  HP   cap_cmim w=3.6u l=3.6u

.ends track_hold_core
