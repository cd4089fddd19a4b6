* ==============================================================================
* fvf_buffer.spice   PMOS flipped voltage follower, one side
* ==============================================================================
* G is the shifter and compensation node and G2 the gate of M2. The core ties
* them together, and the loop testbench opens the loop between them.

.subckt fvf_buffer VDD VSS IN OUT G G2 NB NS PS PDB

* ------------------------------------------------------------------------------
* Follower and shunt device
* ------------------------------------------------------------------------------
* M1 sits in its own n-well tied to its source (node X = OUT), so no body effect.
xm1   OUT  IN   Y    OUT  sg13_lv_pmos w=240u l=0.5u  ng=24   $ 250 uA in moderate inversion, VSG1 0.46 V at tt
xm2   OUT  G2   VDD  VDD  sg13_lv_pmos w=200u l=0.5u  ng=20   $ low VDSsat for the top of the input range, L as M1 for the replica

* ------------------------------------------------------------------------------
* Ib sink
* ------------------------------------------------------------------------------
* No cascode: the shifter source already sets the resistance at node Y, and
* the 0.18 V that a cascode takes is the margin of M1 at the bottom.
xmb   Y    NB   VSS  VSS  sg13_lv_nmos w=200u l=1u    ng=25   $ 12.5 x the 20 uA reference

* ------------------------------------------------------------------------------
* Level shifter, rppd with its mirrored source and sink
* ------------------------------------------------------------------------------
xr    G    YR   VSS  rppd w=2u l=27u b=0                      $ 3.5 kohm, one unit of the replica string
xmsy  YR   PDB  Y    VSS  sg13_lv_nmos w=20u  l=0.13u ng=2    $ opens the shifter in sleep, about 80 ohm, dummy in the replica
xmps  G    PS   VDD  VDD  sg13_lv_pmos w=64u  l=2u    ng=8    $ 8 x the replica current, long for low noise into node G
xms   Y    NS   VSS  VSS  sg13_lv_nmos w=104u l=1u    ng=8    $ 8 x the replica sink diode

* ------------------------------------------------------------------------------
* Compensation at node G, returned to VDD
* ------------------------------------------------------------------------------
xcg1  VDD  G    cap_cmim w=25.8u l=25.8u                      $ 1 pF units, 3 pF for a GB near 60 MHz
xcg2  VDD  G    cap_cmim w=25.8u l=25.8u
xcg3  VDD  G    cap_cmim w=25.8u l=25.8u

* ------------------------------------------------------------------------------
* Power-down clamp
* ------------------------------------------------------------------------------
xmpd  G    PDB  VDD  VDD  sg13_lv_pmos w=2u   l=0.13u ng=1    $ holds M2 off in sleep

.ends fvf_buffer
