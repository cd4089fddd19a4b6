* ==============================================================================
* bootstrap_switch.spice   bootstrapped NMOS sampling switch, one side
* ==============================================================================

.subckt bootstrap_switch VDD VSS IN OUT TRACK TRACK_B HOLD HOLD_B GATE
* HOLD_B is not used in this cell. It stays on the port list with the rest of
* the phase bus. GATE is the boosted gate, brought out for the core's
* cross-coupled capacitors.

* ------------------------------------------------------------------------------
* Sampling switch
* ------------------------------------------------------------------------------
* 19 ohm to 22 ohm over the input at tt, 26 ohm to 30 ohm at ss, 1.14 V, 125 C
* Drain on OUT, so the smaller junction loads the hold node.
xsample          OUT            GATE      IN             VSS  sg13_lv_nmos w=40u  l=0.13u ng=10

* ------------------------------------------------------------------------------
* Boost capacitor and refill
* ------------------------------------------------------------------------------
* 2.4 pF, about 16 times the load it shares charge with. The switch's
* overlap brings the last held value into the boosted gate at each track
* start, and the larger capacitor halves that memory in the next pedestal.
xboost           top            bottom    cap_cmim w=40u    l=40u
* The falling switch gate couples charge into the floating boost capacitor at
* the hold edge. 0.25 pF from the bottom plate to VSS keeps that plate above
* -0.1 V, so the pass-gate pull-down stays under 1.5 V at the bottom of the range.
xbottom_cap      bottom         VSS       cap_cmim w=12.86u l=12.86u
xcharge          top            refill    VDD            top  sg13_lv_pmos w=4u   l=0.13u ng=2  $ refills the top plate within the hold phase at ss, 125 C
xbottom          bottom         HOLD      VSS            VSS  sg13_lv_nmos w=4u   l=0.13u ng=2  $ carries the refill current

* The charger gate is kept on the top plate until HOLD rises. Tied to the
* switch gate, the charger would clamp the top plate to VDD while the switch
* is still on and pull the sampled input down through the bottom plate.
* turns the charger off as the pass gate falls, before the top plate rises far
xrefill_up       refill         pass      top            top  sg13_lv_pmos w=2u   l=0.13u ng=1
xrefill_cascode  refill         VDD       refill_tail    VSS  sg13_lv_nmos w=1u   l=0.13u ng=1  $ keeps VDS of the pull-down under 1.5 V with refill at the top plate
xrefill_down     refill_tail    HOLD      VSS            VSS  sg13_lv_nmos w=1u   l=0.13u ng=1  $ pulls the small refill node down in under 0.1 ns

* ------------------------------------------------------------------------------
* Boost loop
* ------------------------------------------------------------------------------
xpass            pass_drain     pass      top            top  sg13_lv_pmos w=8u   l=0.13u ng=4  $ gate within 10 mV 0.5 ns after TRACK at tt, 0.7 ns at ss
* Its gate sits on the bottom plate, so with the switch gate low and the top
* plate still boosted the two devices share the voltage and neither sees 1.5 V.
* same width as the pass device, it carries the same gate charge
xpass_cascode    GATE           bottom    pass_drain     top  sg13_lv_pmos w=8u   l=0.13u ng=4
xlift            pass           TRACK     VDD            VDD  sg13_lv_pmos w=2u   l=0.13u ng=1  $ starts lifting the pass gate to VDD 30 ps before TRACK_B discharges the gate
xpass_on         pass           TRACK     bottom         VSS  sg13_lv_nmos w=3u   l=0.13u ng=2  $ pulls the pass gate down ahead of the bottom plate, so refill rises early
xfollow          bottom         TRACK     IN             VSS  sg13_lv_nmos w=3u   l=0.13u ng=2  $ bottom plate onto the input, opened by TRACK before the gate falls
xfollow_boost    bottom         GATE      IN             VSS  sg13_lv_nmos w=2u   l=0.13u ng=1  $ boosted helper for the top of the input range at ss, cold

* ------------------------------------------------------------------------------
* Gate discharge
* ------------------------------------------------------------------------------
xcascode         GATE           VDD       discharge      VSS  sg13_lv_nmos w=12u  l=0.13u ng=4  $ protection cascode, keeps both discharge devices under 1.2 V of VDS
xdischarge       discharge      TRACK_B   VSS            VSS  sg13_lv_nmos w=12u  l=0.13u ng=4  $ gate falls 90 % to 10 % in 40 ps at tt

.ends bootstrap_switch
