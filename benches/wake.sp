wake: first wake after a supply ramp, second wake just after a rising CLK edge
* ==============================================================================
* wake.sp   wake-up time and first held sample after READY
* ==============================================================================
* The supply ramps up in 10 ns with PD high, and PD falls 1 ns before the
* rising CLK edge at 100.55 ns, so READY comes 140 ns after PD, the earliest
* that the count floor allows. After a second sleep PD falls 0.2 ns after the
* edge at 600.55 ns, so READY comes 160 ns after PD, the latest. One macro
* serves both, because one ngspice run takes a single co-simulated sequencer.
* At ss and -40 C the operating point at zero supply is reached by ngspice's
* transient fallback, with every node near 0 V, where the ramp starts.
* PD and CLK come from the controller's own supply and stand at their levels
* throughout the ramp. The reference current stays on in sleep, fed from VDD
* with finite compliance.

.include ../circuits/track_hold_core.spice
.include ../circuits/ilium_track.spice
.include ../logic/wake_sequencer_cosim.spice

.param vdd=1.2
.param vhi=0.50 vlo=0.10

* ------------------------------------------------------------------------------
* Supply, references and control
* ------------------------------------------------------------------------------
vdd   vdd  0    pwl(0 0 0.5n 0 10.5n {vdd})
* The reference also sinks above VDD, as a PMOS source does, so IREF keeps a
* DC path in sleep with the pin switches open. Clamped at zero current, it
* floats there and the first Newton step at t = 0 returns NaN.
bref  vdd  iref i=20u*tanh(v(vdd,iref)/0.05)
vpd   pd   0    pwl(0 {vdd} 99.5n {vdd} 99.6n 0 350n 0 350.1n {vdd} 600.7n {vdd} 600.8n 0)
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
