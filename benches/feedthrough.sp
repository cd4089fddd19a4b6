feedthrough: macro held open, full-scale 24.2 MHz input
* ==============================================================================
* feedthrough.sp   hold-mode feedthrough of the input to the output
* ==============================================================================
* Seven clock periods set the hold nodes, then CLK stays low from 130.6 ns,
* so the switches stay open while the output is recorded from 170 ns.

.include ../circuits/track_hold_core.spice
.include ../circuits/ilium_track.spice
.include ../logic/wake_sequencer_cosim.spice

.param vdd=1.2
.param fin=24.21875e6 vcm=0.30 vamp=0.2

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
vclk  clks 0    pwl(0 0 0.5n 0 0.6n {vdd} 10.5n {vdd} 10.6n 0 20.5n 0 20.6n {vdd} 30.5n {vdd}
+ 30.6n 0 40.5n 0 40.6n {vdd} 50.5n {vdd} 50.6n 0 60.5n 0 60.6n {vdd} 70.5n {vdd} 70.6n 0 80.5n
+ 0 80.6n {vdd} 90.5n {vdd} 90.6n 0 100.5n 0 100.6n {vdd} 110.5n {vdd} 110.6n 0 120.5n 0 120.6n
+ {vdd} 130.5n {vdd} 130.6n 0)
rclk  clks clk  50

* ------------------------------------------------------------------------------
* Input through its source impedance
* ------------------------------------------------------------------------------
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
save v(outp) v(outn) v(inp) v(inn)
tran 50p 500n
write feedthrough.raw v(outp) v(outn) v(inp) v(inn)
.endc

.end
