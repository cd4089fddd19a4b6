model steps: one side through its switch, held error after every step of the input
* ==============================================================================
* steps.sp   held error against step size and sign, one side
* ==============================================================================
* The input sources vstep and vmirror come from staircase.inc, which the
* model bench writes beside this deck: every ordered pair of seven levels from
* 0.10 V to 0.50 V once, each level held for two clock periods so that every
* step starts from a settled level, each change placed at the end of a hold
* phase so that the hold node takes the whole step as the next track phase
* starts.
* After the hold edge the hold node floats, as in the core, so the share of
* the output's later move that reaches it is part of the held error. The
* other side takes the mirrored steps, 2 vcm - vstep, so that the two sides
* kick the shared bias and clock lines against each other as in the core.

.include staircase.inc

.param vdd=1.2
.param vcm=0.30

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
* Side under test
* ------------------------------------------------------------------------------
rin   ins  in   100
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
save v(clk) v(ins) v(hold_node) v(out)
tran 20p $&tstop
write steps.raw all
.endc

.end
