settle: whole macro, full-scale differential steps with a stretched hold
* ==============================================================================
* settle.sp   step settling and held value against a long-track reference
* ==============================================================================
* Each step lands 0.5 ns after a track phase starts, and that hold phase is
* stretched to 62 ns. Five ordinary periods after each step give the
* long-track reference, taken 8 ns after its hold edge like the stepped sample.
* A 20 fC kick into OUTP at 152 ns, in an ordinary hold phase, gives the share
* of a move of node X that reaches the floating hold node.

.include ../circuits/track_hold_core.spice
.include ../circuits/ilium_track.spice
.include ../logic/wake_sequencer_cosim.spice

.param vdd=1.2
.param vlo=0.10 vhi=0.50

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
* Clock, steps up at 201 ns and down at 373 ns
* ------------------------------------------------------------------------------
vclk  clks 0    pwl(0 0 0.5n 0 0.6n {vdd} 10.5n {vdd} 10.6n 0 20.5n 0 20.6n {vdd}
+ 30.5n {vdd} 30.6n 0 40.5n 0 40.6n {vdd} 50.5n {vdd} 50.6n 0 60.5n 0 60.6n {vdd}
+ 70.5n {vdd} 70.6n 0 80.5n 0 80.6n {vdd} 90.5n {vdd} 90.6n 0 100.5n 0 100.6n {vdd}
+ 110.5n {vdd} 110.6n 0 120.5n 0 120.6n {vdd} 130.5n {vdd} 130.6n 0 140.5n 0 140.6n {vdd}
+ 150.5n {vdd} 150.6n 0 160.5n 0 160.6n {vdd} 170.5n {vdd} 170.6n 0 180.5n 0 180.6n {vdd}
+ 190.5n {vdd} 190.6n 0 200.5n 0 200.6n {vdd} 210.5n {vdd} 210.6n 0 272.5n 0 272.6n {vdd}
+ 282.5n {vdd} 282.6n 0 292.5n 0 292.6n {vdd} 302.5n {vdd} 302.6n 0 312.5n 0 312.6n {vdd}
+ 322.5n {vdd} 322.6n 0 332.5n 0 332.6n {vdd} 342.5n {vdd} 342.6n 0 352.5n 0 352.6n {vdd}
+ 362.5n {vdd} 362.6n 0 372.5n 0 372.6n {vdd} 382.5n {vdd} 382.6n 0 444.5n 0 444.6n {vdd}
+ 454.5n {vdd} 454.6n 0 464.5n 0 464.6n {vdd} 474.5n {vdd} 474.6n 0 484.5n 0 484.6n {vdd}
+ 494.5n {vdd} 494.6n 0 504.5n 0 504.6n {vdd} 514.5n {vdd} 514.6n 0 524.5n 0 524.6n {vdd}
+ 534.5n {vdd} 534.6n 0)
rclk  clks clk  50
vinp  inps 0    pwl(0 {vlo} 201n {vlo} 201.1n {vhi} 373n {vhi} 373.1n {vlo})
vinn  inns 0    pwl(0 {vhi} 201n {vhi} 201.1n {vlo} 373n {vlo} 373.1n {vhi})
rinp  inps inp  100
rinn  inns inn  100
ikick 0    outp pwl(0 0 152n 0 152.1n 50u 152.4n 50u 152.5n 0)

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
.nodeset v(xdut.xcore.hp)={vlo}        v(xdut.xcore.hn)={vhi}      v(xdut.xcore.gp)={vdd}    v(xdut.xcore.gn)={vdd}
* The shifter line's inner node PY lies between three off devices in sleep
* and sits within a few mV of 0 V there, but from a start at 0 V gmin
* stepping does not reach the operating point at ss and -40 C. From a start
* at VDD it does at each corner that the bench runs.
.nodeset v(xdut.xbias.py)={vdd}

.control
save v(outp) v(outn) v(clk) v(xdut.xcore.gp) v(xdut.xcore.gn) v(xdut.xcore.hp) v(xdut.xcore.hn)

* Node Y and the sink margins
* The extracted core names node Y xbufp_y and has no device of the schematic,
* so both spellings are saved and remzerovec drops the vectors that the
* netlist lacks before the write, which would fail on an empty one.
save v(xdut.xcore.xbufp.y) v(xdut.xcore.xbufn.y) v(xdut.xcore.xbufp_y) v(xdut.xcore.xbufn_y)
foreach side p n
  foreach device xmbc xmb
    save @n.xdut.xcore.xbuf{$side}.{$device}.nsg13_lv_nmos[vsat]
  end
end

tran 20p 545n
remzerovec
write settle.raw all
.endc

.end
