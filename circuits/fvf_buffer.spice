* ==============================================================================
* fvf_buffer.spice   PMOS flipped voltage follower, one side
* ==============================================================================
* G is the shifter node and G2 the gate of M2. The core ties them together,
* and the loop testbench opens the loop between them.

.subckt fvf_buffer VDD VSS IN OUT G G2 NB NC PS PDB

* ------------------------------------------------------------------------------
* Follower and shunt device
* ------------------------------------------------------------------------------
* M1 sits in its own n-well tied to its source (node X = OUT), so no body effect.
xm1   OUT  IN   Y    OUT  sg13_lv_pmos w=240u l=0.3u  ng=24   $ 250 uA, short for a low VSG at the top of the range and a small gate load on the hold node
xm2   OUT  G2   VDD  VDD  sg13_lv_pmos w=200u l=0.5u  ng=20   $ moderate inversion, since a wider M2 in weak inversion cost 5 dB of SFDR

* ------------------------------------------------------------------------------
* Cascode Ib source, folded
* ------------------------------------------------------------------------------
* M1's drain enters at the cascode's source (node Y), so only one VDSsat lies
* under M1. The sink carries M1's current and the shifter's, the cascode
* carries the shifter's up from node Z, the loop's high-impedance node, and
* M1 is left with the sink's current less the shifter source's.
xmbc  Z    NC   Y    VSS  sg13_lv_nmos w=40u  l=0.5u  ng=5    $ 2.5 uA/um like the replica diode, so node Y sits at the replica resistor's drop
xmb   Y    NB   VSS  VSS  sg13_lv_nmos w=560u l=1u    ng=70   $ 17.5 x the 20 uA reference, M1's 250 uA and the shifter's 100 uA, near the VDSsat floor at 125 C

* ------------------------------------------------------------------------------
* Level shifter, rppd with its mirrored source
* ------------------------------------------------------------------------------
xr    G    ZR   VSS  rppd w=2u l=12u b=0                      $ 1.6 kohm, node Z 0.16 V below node G keeps the cascode saturated at ss, -40 C
xmsy  ZR   PDB  Z    VSS  sg13_lv_nmos w=20u  l=0.13u ng=2    $ opens the shifter in sleep, about 80 ohm
xmps  G    PS   VDD  VDD  sg13_lv_pmos w=64u  l=2u    ng=8    $ 4 x the PS diode, 100 uA, long for low noise into node G

* ------------------------------------------------------------------------------
* Compensation at node Z, bypass across the shifter
* ------------------------------------------------------------------------------
* The dominant pole sits at node Z, and the series rppd puts a zero near the
* node-X pole. A larger resistor gains phase but kicks node Z by its drop
* when the cascode's current steps, and the output then rings after a
* full-scale step. Above 1/(2 pi R Cb) node G follows node Z through Cb.
xcc   Z    ZC   cap_cmim w=30u l=30u                          $ 1.35 pF, GB near 90 MHz at slow
xrcc  ZC   VSS  VSS  rppd w=2u l=3u b=0                       $ 0.39 kohm, 60 degrees at fast and 125 C
xcb   G    Z    cap_cmim w=44.7u l=44.7u                      $ 3 pF, about 3 times node G's own capacitance

* ------------------------------------------------------------------------------
* Power-down clamp
* ------------------------------------------------------------------------------
xmpd  G    PDB  VDD  VDD  sg13_lv_pmos w=2u   l=0.13u ng=1    $ holds M2 off in sleep

.ends fvf_buffer
