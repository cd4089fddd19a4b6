model hold: both sides in hold, hold capacitances and buffer noise
* ==============================================================================
* hold.sp   hold and tracking capacitance, buffer noise in hold
* ==============================================================================
* Each hold node takes its DC level through a noiseless 10 Mohm resistor, so
* the differential output noise is the buffers' alone, with the shared bias's
* noise cancelled between the sides as in the core. It is integrated from
* 12.2 kHz, the bin spacing of a 4096-point record at 50 MS/s.

.param vdd=1.2
.param vcm=0.30

* ------------------------------------------------------------------------------
* Supply, bias and static clocks (hold)
* ------------------------------------------------------------------------------
vdd   vdd  0    {vdd}
bref  vdd  iref i=20u*tanh(max(v(vdd,iref),0)/0.05)
ven   en   0    {vdd}
vtr   tr   0    0
vtrb  trb  0    {vdd}
vho   ho   0    {vdd}
vhob  hob  0    0
xbias vdd  0    iref en   pdb  nb   nc   ps   bias

* ------------------------------------------------------------------------------
* Side under test and the other side
* ------------------------------------------------------------------------------
vin   ins  0    {vcm} ac 0
rin   ins  in   100
xsw   vdd  0    in   hold_node tr trb ho hob gate bootstrap_switch
rdc   ins  hold_node 10meg noisy=0
xch1  hold_node 0 cap_cmim w=12.86u l=12.86u
xch2  hold_node 0 cap_cmim w=12.86u l=12.86u
xch3  hold_node 0 cap_cmim w=12.86u l=12.86u
xch4  hold_node 0 cap_cmim w=12.86u l=12.86u
xch5  hold_node 0 cap_cmim w=12.86u l=12.86u
xch6  hold_node 0 cap_cmim w=12.86u l=12.86u
xbuf  vdd  0    hold_node out g g nb nc ps pdb fvf_buffer
xload out  0    cap_cmim w=25.8u l=25.8u
icap  0    hold_node dc 0 ac 0
vino  inso 0    {vcm}
rino  inso ino  100
xswo  vdd  0    ino  hold_other tr trb ho hob gate_other bootstrap_switch
xcx   gate hold_other cap_cmim w=3.6u l=3.6u  $ 20 fF, as the core's cross-coupled pair
xcxo  gate_other hold_node cap_cmim w=3.6u l=3.6u  $ 20 fF, as the core's cross-coupled pair
rdco  inso hold_other 10meg noisy=0
xco1  hold_other 0 cap_cmim w=12.86u l=12.86u
xco2  hold_other 0 cap_cmim w=12.86u l=12.86u
xco3  hold_other 0 cap_cmim w=12.86u l=12.86u
xco4  hold_other 0 cap_cmim w=12.86u l=12.86u
xco5  hold_other 0 cap_cmim w=12.86u l=12.86u
xco6  hold_other 0 cap_cmim w=12.86u l=12.86u
xbufo vdd  0    hold_other out_other go go nb nc ps pdb fvf_buffer
xloado out_other 0 cap_cmim w=25.8u l=25.8u

.control
shell rm -f hold.raw
set appendwrite

* buffer noise in hold
noise v(out,out_other) vin dec 20 12.207e3 1e10
setplot noise1
write hold.raw onoise_spectrum

* hold capacitance at 1 MHz
alter @icap[acmag] = 1
ac lin 1 1e6 1e6
write hold.raw v(hold_node)

* tracking capacitance at 1 GHz
* After an ac run the vector vdd holds that node's ac value, zero, so the
* clock levels come from the supply source's dc value.
let supply = @vdd[dc]
alter vtr dc = $&supply
alter vtrb dc = 0
alter vho dc = 0
alter vhob dc = $&supply
ac lin 1 1e9 1e9
write hold.raw v(hold_node)
.endc

.end
