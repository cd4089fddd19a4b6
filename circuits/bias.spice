* ==============================================================================
* bias.spice   bias mirrors, shifter lines and power-down clamps
* ==============================================================================

.subckt bias VDD VSS IREF EN PDB NB NC PS

* ------------------------------------------------------------------------------
* Enable buffers
* ------------------------------------------------------------------------------
* EN is the sequencer's BIAS_EN, the inverse of PD without a register.
xmi1n PDI  EN   VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
xmi1p PDI  EN   VDD  VDD  sg13_lv_pmos w=2u   l=0.13u ng=1
xmi2n PDB  PDI  VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
xmi2p PDB  PDI  VDD  VDD  sg13_lv_pmos w=2u   l=0.13u ng=1

* ------------------------------------------------------------------------------
* Reference, IREF through a cascode diode into the sink diode
* ------------------------------------------------------------------------------
* Two series switches keep the pin open in sleep, so the reference current is
* blocked at the pin and not dumped into a clamp.
xmsw1 RS   PDI  IREF VDD  sg13_lv_pmos w=10u  l=0.13u ng=1    $ pin switch, PMOS because NX sits near VDD/2
xmsw2 NX   PDI  RS   VDD  sg13_lv_pmos w=10u  l=0.13u ng=1    $ second off device in sleep
xmxd  NX   NX   NB   VSS  sg13_lv_nmos w=8u   l=0.5u  ng=1    $ 2.5 uA/um, gate of the PS copy's cascode
xm0   NB   NB   VSS  VSS  sg13_lv_nmos w=32u  l=1u    ng=4    $ mirror unit, 1/17.5 of the Ib sink, same 8 um fingers

* ------------------------------------------------------------------------------
* Shifter source line, a fixed fraction of IREF
* ------------------------------------------------------------------------------
* The shifter current is also the folded cascode's current, so it is a fixed
* copy of the reference and does not fall with the corner. The copy is
* cascoded from NX, so it sits at the mirror unit's VDS whatever VDD does.
* PS carries about 3 pF of shifter-source gates and starts from VDD at
* wake-up, so the line runs at each source's full current: PS then falls in
* about 25 ns once NB is up, and the cascode gate NC, fed from PS, follows.
xmy   PZ   NB   VSS  VSS  sg13_lv_nmos w=160u l=1u    ng=20   $ 100 uA, the mirror unit's density and finger width
xmyc  PY   NX   PZ   VSS  sg13_lv_nmos w=40u  l=0.5u  ng=4    $ cascode at the NX diode's density
xmys  PS   PDB  PY   VSS  sg13_lv_nmos w=16u  l=0.13u ng=4    $ sleep switch
xmpsd PS   PS   VDD  VDD  sg13_lv_pmos w=64u  l=2u    ng=8    $ PS diode, the size of each side's shifter source

* ------------------------------------------------------------------------------
* Cascode gate, node Y placed by a resistor
* ------------------------------------------------------------------------------
* The diode matches the buffers' cascodes in density and length, so node Y
* of each buffer sits near the resistor's drop, just above the sink's VDSsat
* floor at 125 C and low enough for M1's margin at ff and 125 C.
xmcss RC   PDI  VDD  VDD  sg13_lv_pmos w=10u  l=0.13u ng=1    $ sleep switch at VDD, since NC sits too high for an NMOS one at ss, -40 C
xmcs  NC   PS   RC   VDD  sg13_lv_pmos w=16u  l=2u    ng=2    $ a quarter of the PS diode, 25 uA
xmcd  NC   NC   YR   VSS  sg13_lv_nmos w=10u  l=0.5u  ng=1    $ buffer cascode replica, 2.5 uA/um
xry   YR   VSS  VSS  rppd w=1u l=26.5u b=0                    $ 7 kohm, node Y at 0.15 V to 0.17 V

* ------------------------------------------------------------------------------
* Sleep clamps, every gate to its rail
* ------------------------------------------------------------------------------
xcnb  NB   PDI  VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
xcnc  NC   PDI  VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
xcnx  NX   PDI  VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
xcps  PS   PDB  VDD  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
cwnb  NB   VSS  50f                                           $ wire estimate, both sides
cwnc  NC   VSS  50f                                           $ wire estimate, both sides
cwps  PS   VSS  50f                                           $ wire estimate, both sides

.ends bias
