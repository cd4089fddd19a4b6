wake: PD falling just before and just after a rising CLK edge
* ==============================================================================
* wake.sp   wake-up time and first held sample after READY
* ==============================================================================
* PD falls twice, 0.2 ns before the rising CLK edge at 100.55 ns and, after a
* second sleep, 0.2 ns after the edge at 600.55 ns. One macro serves both,
* because one ngspice run takes a single co-simulated sequencer. The
* reference current stays on in sleep, fed from VDD with finite compliance.

.include ../circuits/track_hold_core.spice
.include ../circuits/ilium_track.spice
.include ../logic/wake_sequencer_cosim.spice

.param vdd=1.2
.param vhi=0.50 vlo=0.10

* ------------------------------------------------------------------------------
* Supply, references and control
* ------------------------------------------------------------------------------
vdd   vdd  0    {vdd}
* The reference also sinks above VDD, as a PMOS source does, so IREF keeps a
* DC path in sleep with the pin switches open. Clamped at zero current, it
* floats there and the first Newton step at t = 0 returns NaN.
bref  vdd  iref i=20u*tanh(v(vdd,iref)/0.05)
vpd   pd   0    pwl(0 {vdd} 100.3n {vdd} 100.4n 0 350n 0 350.1n {vdd} 600.7n {vdd} 600.8n 0)
vc4   c4   0    0
vc3   c3   0    0
vc2   c2   0    0
vc1   c1   0    0
vc0   c0   0    0

* ------------------------------------------------------------------------------
* Clock and +0.4 V differential input
* ------------------------------------------------------------------------------
vclk  clks 0    pulse(0 {vdd} 0.5n 100p 100p 9.9n 20n)
rclk  clks clk  50
vinp  inps 0    {vhi}
vinn  inns 0    {vlo}
rinp  inps inp  100
rinn  inns inn  100

* ------------------------------------------------------------------------------
* Macros and SAR DAC loads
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
.nodeset v(xdut.xcore.hp)={vhi}        v(xdut.xcore.hn)={vlo}      v(xdut.xcore.gp)={vdd}    v(xdut.xcore.gn)={vdd}
* At ss and -40 C the nodes that only leakage holds in sleep need ngspice's
* gmin stepping to reach the operating point. Those nodes are the hold
* nodes, nodes X, Y and Z and the bias block's switched-off diodes, and PD's
* fall drives them again within a clock period, long before READY.

.control
save v(clk) v(pd) v(ready) v(outp) v(outn)
tran 20p 850n
write wake.raw v(clk) v(pd) v(ready) v(outp) v(outn)
.endc

.end
