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
.param vhi=0.44 vlo=0.04

* ------------------------------------------------------------------------------
* Supply, references and control
* ------------------------------------------------------------------------------
vdd   vdd  0    {vdd}
bref  vdd  iref i=20u*tanh(max(v(vdd,iref),0)/0.05)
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

.control
save v(clk) v(pd) v(ready) v(outp) v(outn)
tran 20p 850n
write wake.raw v(clk) v(pd) v(ready) v(outp) v(outn)
.endc

.end
