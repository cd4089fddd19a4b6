track_hold: whole macro, full-scale 24.21875 MHz at 50 MS/s
* ==============================================================================
* track_hold.sp   held-sample spectrum and supply current
* ==============================================================================

.include ../circuits/track_hold_core.spice
.include ../circuits/ilium_track.spice
.include ../logic/wake_sequencer_cosim.spice

.param vdd=1.2
.param fclk=50e6 fin=24.21875e6 vcm=0.30 vamp=0.2

* ------------------------------------------------------------------------------
* Supply, reference and control
* ------------------------------------------------------------------------------
vdd   vdd  0    {vdd}
* The reference also sinks above VDD, as a PMOS source does, so IREF keeps a
* DC path in sleep with the pin switches open. Clamped at zero current, it
* floats there and the first Newton step at t = 0 returns NaN.
bref  vdd  iref i=20u*tanh(v(vdd,iref)/0.05)
vpd   pd   0    pwl(0 {vdd} 20n {vdd} 20.1n 0)
vc4   c4   0    0
vc3   c3   0    0
vc2   c2   0    0
vc1   c1   0    0
vc0   c0   0    0

* ------------------------------------------------------------------------------
* Clock and input, each through its source impedance
* ------------------------------------------------------------------------------
vclk  clks 0    pulse(0 {vdd} 0.5n 100p 100p 9.9n 20n)
rclk  clks clk  50
vinp  inps 0    sin({vcm} {vamp} {fin} 0 0 0)
vinn  inns 0    sin({vcm} {-vamp} {fin} 0 0 0)
rinp  inps inp  100
rinn  inns inn  100

* ------------------------------------------------------------------------------
* Macro and SAR DAC load
* ------------------------------------------------------------------------------
xdut  vdd  0    inp  inn  outp outn clk  pd   iref c4 c3 c2 c1 c0 ready ilium_track
xlp   outp 0    cap_cmim w=25.8u l=25.8u
xln   outn 0    cap_cmim w=25.8u l=25.8u

* ------------------------------------------------------------------------------
* Sleep state at t = 0
* ------------------------------------------------------------------------------
* PD starts high, so the operating point is the macro asleep: bias gates
* clamped, the clock parked in hold, node G at VDD and the hold nodes near
* the input. A nodeset on a net that the netlist lacks stops ngspice when its
* value is a parameter, so only nets that the schematic and the extracted core
* share are set.
.nodeset v(xdut.xbias.pdi)={vdd}       v(xdut.pdb)=0               v(xdut.nb)=0              v(xdut.nc)=0
.nodeset v(xdut.ps)={vdd}
.nodeset v(xdut.xclk.track_n)={vdd}    v(xdut.xclk.clock_n)={vdd}  v(xdut.xclk.hold_n)=0     v(xdut.xclk.track_b_in)=0
.nodeset v(xdut.xclk.track_done)={vdd} v(xdut.xclk.hold_done)=0
.nodeset v(xdut.track)=0               v(xdut.track_b)={vdd}       v(xdut.hold)={vdd}        v(xdut.hold_b)=0
.nodeset v(xdut.xcore.hp)={vcm}        v(xdut.xcore.hn)={vcm}      v(xdut.xcore.gp)={vdd}    v(xdut.xcore.gn)={vdd}
* The shifter line's inner node PY lies between three off devices in sleep
* and sits within a few mV of 0 V there, but from a start at 0 V gmin
* stepping does not reach the operating point at ss and -40 C. From a start
* at VDD it does at each corner that the bench runs.
.nodeset v(xdut.xbias.py)={vdd}

.control
* The extracted core names the switch's nodes xswp_NAME and the schematic
* xswp.NAME, so both are saved and the post takes the one that exists. The
* boosted gate is a port of the switch, the core's net sgp.
save v(outp) v(outn) v(clk) i(vdd) v(xdut.xcore.hp) v(xdut.track) v(xdut.track_b) v(xdut.hold) v(inp)
save v(xdut.xcore.sgp)
save v(xdut.xcore.xswp.gate) v(xdut.xcore.xswp.top) v(xdut.xcore.xswp.bottom) v(xdut.xcore.xswp.pass) v(xdut.xcore.xswp.pass_drain) v(xdut.xcore.xswp.refill) v(xdut.xcore.xswp.refill_tail) v(xdut.xcore.xswp.discharge)
save v(xdut.xcore.xswp_gate) v(xdut.xcore.xswp_top) v(xdut.xcore.xswp_bottom) v(xdut.xcore.xswp_pass) v(xdut.xcore.xswp_pass_drain) v(xdut.xcore.xswp_refill) v(xdut.xcore.xswp_refill_tail) v(xdut.xcore.xswp_discharge)
tran 20p 1480n
write track_hold.raw all
.endc

.end
