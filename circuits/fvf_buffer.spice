* ==============================================================================
* fvf_buffer.spice   PMOS flipped voltage follower, one side
* ==============================================================================
* G is the shifter node and G2 the gate of M2. The core ties them together,
* and the loop testbench opens the loop between them.

.subckt fvf_buffer VDD VSS IN OUT G G2 NB NC NS PS PDB

* ------------------------------------------------------------------------------
* Follower and shunt device
* ------------------------------------------------------------------------------
* M1 sits in its own n-well tied to its source (node X = OUT), so no body effect.
xm1   OUT  IN   Y    OUT  sg13_lv_pmos w=240u l=0.5u  ng=24   $ 265 uA in moderate inversion, VSG1 0.43 V to 0.50 V
xm2   OUT  G2   VDD  VDD  sg13_lv_pmos w=200u l=0.5u  ng=20   $ moderate inversion, since a wider M2 in weak inversion cost 5 dB of SFDR

* ------------------------------------------------------------------------------
* Cascoded Ib sink
* ------------------------------------------------------------------------------
* The Ib sink and the shifter sink share one cascode, so node Y sees a single
* drain and a resistance far above the shifter's. Both lower devices are wide
* and long for the least VDSsat at 125 C.
xmbc  Y    NC   YC   VSS  sg13_lv_nmos w=200u l=0.5u  ng=20   $ cascode, narrow so that its gates on NC settle within the wake-up
xmb   YC   NB   VSS  VSS  sg13_lv_nmos w=400u l=1u    ng=50   $ 12.5 x the 20 uA reference
xms   YC   NS   VSS  VSS  sg13_lv_nmos w=104u l=1u    ng=8    $ 8 x the replica sink diode, narrow so that NS settles within the wake-up

* ------------------------------------------------------------------------------
* Level shifter, rppd with its mirrored source and sink
* ------------------------------------------------------------------------------
xr    G    YR   VSS  rppd w=2u l=27u b=0                      $ 3.5 kohm, one unit of the replica string
xmsy  YR   PDB  Y    VSS  sg13_lv_nmos w=20u  l=0.13u ng=2    $ opens the shifter in sleep, about 80 ohm, dummy in the replica
xmps  G    PS   VDD  VDD  sg13_lv_pmos w=64u  l=2u    ng=8    $ 8 x the replica current, long for low noise into node G

* ------------------------------------------------------------------------------
* Compensation at node Y, bypass across the shifter
* ------------------------------------------------------------------------------
* The dominant pole sits at node Y. Above 1/(2 pi R Cb) node G follows node Y
* through Cb, so the shifter adds a doublet instead of a pole near GB.
xcc   Y    VSS  cap_cmim w=40.8u l=40.8u                      $ 2.5 pF, GB near 100 MHz at tt with M2's gm
xcb   G    Y    cap_cmim w=44.7u l=44.7u                      $ 3 pF, about 3 times node G's own capacitance

* ------------------------------------------------------------------------------
* Power-down clamp
* ------------------------------------------------------------------------------
xmpd  G    PDB  VDD  VDD  sg13_lv_pmos w=2u   l=0.13u ng=1    $ holds M2 off in sleep

.ends fvf_buffer
