static_transfer: whole macro, held DC levels across the full scale
* ==============================================================================
* static_transfer.sp   held output against nine DC input levels
* ==============================================================================
* From 200 ns the differential input steps by 0.1 V every three clock periods,
* from -0.4 V to +0.4 V. The last held sample of each level, 8 ns after its
* hold edge, gives the static transfer of the whole macro.

.include ../circuits/track_hold_core.spice
.include ../circuits/ilium_track.spice
.include ../logic/wake_sequencer_cosim.spice

.param vdd=1.2
.param vcm=0.30

* ------------------------------------------------------------------------------
* Supply, reference and control
* ------------------------------------------------------------------------------
vdd   vdd  0    {vdd}
bref  vdd  iref i=20u*tanh(max(v(vdd,iref),0)/0.05)
vpd   pd   0    pwl(0 {vdd} 20n {vdd} 20.1n 0)
vc4   c4   0    0
vc3   c3   0    0
vc2   c2   0    0
vc1   c1   0    0
vc0   c0   0    0

* ------------------------------------------------------------------------------
* Clock and input levels, each through its source impedance
* ------------------------------------------------------------------------------
vclk  clks 0    pulse(0 {vdd} 0.5n 100p 100p 9.9n 20n)
rclk  clks clk  50
vinp  inps 0    pwl(0 {vcm-0.2} 260.5n {vcm-0.20} 260.6n {vcm-0.15}
+ 320.5n {vcm-0.15} 320.6n {vcm-0.10} 380.5n {vcm-0.10} 380.6n {vcm-0.05}
+ 440.5n {vcm-0.05} 440.6n {vcm+0.00} 500.5n {vcm+0.00} 500.6n {vcm+0.05}
+ 560.5n {vcm+0.05} 560.6n {vcm+0.10} 620.5n {vcm+0.10} 620.6n {vcm+0.15}
+ 680.5n {vcm+0.15} 680.6n {vcm+0.20})
vinn  inns 0    pwl(0 {vcm+0.2} 260.5n {vcm+0.20} 260.6n {vcm+0.15}
+ 320.5n {vcm+0.15} 320.6n {vcm+0.10} 380.5n {vcm+0.10} 380.6n {vcm+0.05}
+ 440.5n {vcm+0.05} 440.6n {vcm-0.00} 500.5n {vcm-0.00} 500.6n {vcm-0.05}
+ 560.5n {vcm-0.05} 560.6n {vcm-0.10} 620.5n {vcm-0.10} 620.6n {vcm-0.15}
+ 680.5n {vcm-0.15} 680.6n {vcm-0.20})
rinp  inps inp  100
rinn  inns inn  100

* ------------------------------------------------------------------------------
* Macro and SAR DAC load
* ------------------------------------------------------------------------------
xdut  vdd  0    inp  inn  outp outn clk  pd   iref c4 c3 c2 c1 c0 ready ilium_track
xlp   outp 0    cap_cmim w=25.8u l=25.8u
xln   outn 0    cap_cmim w=25.8u l=25.8u

.control
save v(outp) v(outn) v(inp) v(inn) v(clk)
tran 20p 745n
write static_transfer.raw v(outp) v(outn) v(inp) v(inn) v(clk)
.endc

.end
