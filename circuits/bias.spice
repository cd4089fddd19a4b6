* ==============================================================================
* bias.spice   bias mirrors, shifter replica and power-down clamps
* ==============================================================================

.subckt bias VDD VSS IREF EN PDB NB NC NS PS

* ------------------------------------------------------------------------------
* Enable buffers
* ------------------------------------------------------------------------------
* EN is the sequencer's BIAS_EN, the inverse of PD without a register.
xmi1n PDI  EN   VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
xmi1p PDI  EN   VDD  VDD  sg13_lv_pmos w=2u   l=0.13u ng=1
xmi2n PDB  PDI  VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
xmi2p PDB  PDI  VDD  VDD  sg13_lv_pmos w=2u   l=0.13u ng=1

* ------------------------------------------------------------------------------
* Reference, IREF into a wide-swing cascode diode
* ------------------------------------------------------------------------------
* Two series switches keep the pin open in sleep, so the reference current is
* blocked at the pin and not dumped into a clamp.
xmsw1 RS   PDI  IREF VDD  sg13_lv_pmos w=10u  l=0.13u ng=1    $ pin switch, PMOS because NC sits near VDD/2
xmsw2 NC   PDI  RS   VDD  sg13_lv_pmos w=10u  l=0.13u ng=1    $ second off device in sleep
xrc   NC   NB   VSS  rppd w=1u l=36u b=0                      $ 9.4 kohm, 0.19 V sets the sink VDS under the buffer cascodes
xm0c  NB   NC   NS0  VSS  sg13_lv_nmos w=8u   l=0.5u  ng=1    $ cascode unit, 2.5 uA/um
xm0   NS0  NB   VSS  VSS  sg13_lv_nmos w=32u  l=1u    ng=4    $ mirror unit, 1/12.5 of the Ib sink, same 8 um fingers

* ------------------------------------------------------------------------------
* Shifter replica: M2 diode, rppd string, M1-matched diode
* ------------------------------------------------------------------------------
xmrt  RT   PDI  VDD  VDD  sg13_lv_pmos w=20u  l=0.13u ng=2    $ sleep switch, mV drop at 16 uA
xmr2  RA   RA   RT   VDD  sg13_lv_pmos w=10u  l=0.5u  ng=1    $ one M2 finger, near M2's density
* Six units against a mirror ratio of eight make the shift 4/3 of the
* replica's drop, so node Y sits a third of the drop below the M1-matched
* diode. M1 keeps 90 mV to 115 mV at the bottom of the input range, which its
* linearity needs, and the cascoded sink takes what is left.
xrr1  RA   RR1  VSS  rppd w=2u l=27u b=0                      $ shifter units in series
xrr2  RR1  RR2  VSS  rppd w=2u l=27u b=0
xrr3  RR2  RR3  VSS  rppd w=2u l=27u b=0
xrr4  RR3  RR4  VSS  rppd w=2u l=27u b=0
xrr5  RR4  RR5  VSS  rppd w=2u l=27u b=0
xrr6  RR5  RRD  VSS  rppd w=2u l=27u b=0
xmrd  RRD  PDB  RB   VSS  sg13_lv_nmos w=2.5u l=0.13u ng=1   $ dummy of the shifter's sleep switch, 1/8 width
xmr0  RBD  RBD  RB   RB   sg13_lv_pmos w=130u l=0.5u  ng=13   $ M1 fingers at 1/8 of its density, own well
xmrb  RBD  PDB  RBS  VSS  sg13_lv_nmos w=20u  l=0.13u ng=2    $ sleep switches, two in series, mV drop at 16 uA
xmrc  RBS  PDB  VSS  VSS  sg13_lv_nmos w=20u  l=0.13u ng=2

* ------------------------------------------------------------------------------
* Replica current to the shifter sinks and sources
* ------------------------------------------------------------------------------
* The copy is cascoded from node RB, so its VSD is near the diode's own.
xmx   RXC  RA   VDD  VDD  sg13_lv_pmos w=10u  l=0.5u  ng=1    $ copy of the replica current
xmxc  RX   RB   RXC  VDD  sg13_lv_pmos w=10u  l=0.5u  ng=1    $ cascode, VSD of xmx near 0.4 V
xmxs  RX   PDB  NS   VSS  sg13_lv_nmos w=4u   l=0.13u ng=1    $ sleep switch
xmsdc NS   NC   ZSD  VSS  sg13_lv_nmos w=6u   l=0.5u  ng=1    $ cascode at the sink cascode density
xmsd  ZSD  NS   VSS  VSS  sg13_lv_nmos w=13u  l=1u    ng=1    $ one sink finger, 1/8 of each side's sink
xmy   ZY   NS   VSS  VSS  sg13_lv_nmos w=26u  l=1u    ng=2    $ two copies for the source diode
xmyc  PY   NC   ZY   VSS  sg13_lv_nmos w=12u  l=0.5u  ng=2
xmys  PS   PDB  PY   VSS  sg13_lv_nmos w=4u   l=0.13u ng=1    $ sleep switch
xmpsd PS   PS   VDD  VDD  sg13_lv_pmos w=16u  l=2u    ng=2    $ two source fingers at twice the current, so PS settles within the wake-up

* ------------------------------------------------------------------------------
* Sleep clamps, every gate to its rail
* ------------------------------------------------------------------------------
xcnb  NB   PDI  VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
xcnc  NC   PDI  VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
xcns  NS   PDI  VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
xcra  RA   PDB  VDD  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
xcps  PS   PDB  VDD  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
cwnb  NB   VSS  50f                                           $ wire estimate, both sides
cwnc  NC   VSS  50f                                           $ wire estimate, both sides
cwns  NS   VSS  50f                                           $ wire estimate, both sides
cwps  PS   VSS  50f                                           $ wire estimate, both sides

.ends bias
