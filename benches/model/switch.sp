model switch: one side on nine input levels, switch resistance, pedestal, sampling instant and coupling
* ==============================================================================
* switch.sp   switch resistance, pedestal, sampling instant and coupling
* ==============================================================================
* The input source vin comes from switch_input.inc, which the model bench
* writes beside this deck. Each of nine input levels lasts seven clock
* periods. Period 1 settles at the level. In periods 2 and 3 the input is a
* full-scale 24.2 MHz tone that rises through the level at the hold edge of
* period 3, and in periods 5 and 6 one that falls through it at the edge of
* period 6, so that the sample before each edge and the step as its track
* phase opens are the tone's own; these give the sampling instant. Period 4
* drives 50 uA into the hold node while tracking (switch resistance) and
* gives the pedestal, and period 7 puts 20 fC on the output (the share of a
* move of node X that reaches the hold node). The other side runs on the
* mirrored input, 2 vcm - vin, so that the two sides kick the shared bias and
* clock lines against each other as in the core.

.param vdd=1.2
.param vcm=0.30
.param start=40n level=140n

* ------------------------------------------------------------------------------
* Supply, bias and clock
* ------------------------------------------------------------------------------
vdd   vdd  0    {vdd}
bref  vdd  iref i=20u*tanh(max(v(vdd,iref),0)/0.05)
ven   en   0    {vdd}
xbias vdd  0    iref en   pdb  nb   nc   ps   bias
vclk  clks 0    pulse(0 {vdd} 0.5n 100p 100p 9.9n 20n)
rclk  clks clk  50
xclk  vdd  0    clk  en   track track_b hold hold_b clock_phases

* ------------------------------------------------------------------------------
* Inputs, 0.10 V to 0.50 V in 50 mV steps and the mirror image
* ------------------------------------------------------------------------------
.include switch_input.inc
rin   ins  in   100

* ------------------------------------------------------------------------------
* Side under test
* ------------------------------------------------------------------------------
xsw   vdd  0    in   hold_node track track_b hold hold_b gate bootstrap_switch
xch1  hold_node 0 cap_cmim w=12.86u l=12.86u
xch2  hold_node 0 cap_cmim w=12.86u l=12.86u
xch3  hold_node 0 cap_cmim w=12.86u l=12.86u
xch4  hold_node 0 cap_cmim w=12.86u l=12.86u
xch5  hold_node 0 cap_cmim w=12.86u l=12.86u
xch6  hold_node 0 cap_cmim w=12.86u l=12.86u
xbuf  vdd  0    hold_node out g g nb nc ps pdb fvf_buffer
xload out  0    cap_cmim w=25.8u l=25.8u

* ------------------------------------------------------------------------------
* Test currents, one pulse in every level
* ------------------------------------------------------------------------------
* Periods 4 and 7 of the first level start at 100.5 ns and 160.5 ns. The kick
* comes 6 ns after the hold edge, once the pedestal's own move has settled.
itrack 0   hold_node pulse(0 50u 103.5n 100p 100p 4n {level})
iout   0   out       pulse(0 50u 176.55n 100p 100p 0.3n {level})

* ------------------------------------------------------------------------------
* Other side, on the mirrored input
* ------------------------------------------------------------------------------
rino  inso ino  100
xswo  vdd  0    ino  hold_other track track_b hold hold_b gate_other bootstrap_switch
xcx   gate hold_other cap_cmim w=3.6u l=3.6u  $ 20 fF, as the core's cross-coupled pair
xcxo  gate_other hold_node cap_cmim w=3.6u l=3.6u  $ 20 fF, as the core's cross-coupled pair
xco1  hold_other 0 cap_cmim w=12.86u l=12.86u
xco2  hold_other 0 cap_cmim w=12.86u l=12.86u
xco3  hold_other 0 cap_cmim w=12.86u l=12.86u
xco4  hold_other 0 cap_cmim w=12.86u l=12.86u
xco5  hold_other 0 cap_cmim w=12.86u l=12.86u
xco6  hold_other 0 cap_cmim w=12.86u l=12.86u
xbufo vdd  0    hold_other out_other go go nb nc ps pdb fvf_buffer
xloado out_other 0 cap_cmim w=25.8u l=25.8u

.control
save v(clk) v(track) v(ins) v(in) v(hold_node) v(out)
tran 20p 1300n
write switch.raw all
.endc

.end
