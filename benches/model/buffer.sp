model buffer: one buffer with its load, static transfer, output resistance and step
* ==============================================================================
* buffer.sp   static transfer, output resistance and time constant
* ==============================================================================
* The input drives the hold units through 120 ohm, the source and switch of
* one side, so the small step at the buffer input has the edge of a real track
* phase. The DC sweep reaches 40 mV below the range, where the pedestal takes
* the bottom of the input.

.param vdd=1.2
.param vcm=0.30

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
vdd   vdd  0    {vdd}
bref  vdd  iref i=20u*tanh(max(v(vdd,iref),0)/0.05)
ven   en   0    {vdd}
xbias vdd  0    iref en   pdb  nb   nc   ps   bias

* ------------------------------------------------------------------------------
* Buffer on the hold units, 1 pF SAR DAC load
* ------------------------------------------------------------------------------
vstep ins  0    pwl(0 {vcm} 20n {vcm} 20.1n {vcm + 5m})
rsrc  ins  hold_node 120
xch1  hold_node 0 cap_cmim w=12.86u l=12.86u
xch2  hold_node 0 cap_cmim w=12.86u l=12.86u
xch3  hold_node 0 cap_cmim w=12.86u l=12.86u
xch4  hold_node 0 cap_cmim w=12.86u l=12.86u
xch5  hold_node 0 cap_cmim w=12.86u l=12.86u
xch6  hold_node 0 cap_cmim w=12.86u l=12.86u
xbuf  vdd  0    hold_node out g g nb nc ps pdb fvf_buffer
xload out  0    cap_cmim w=25.8u l=25.8u
iload 0    out  dc 0

.control
shell rm -f buffer.raw
set appendwrite

* static transfer, then with 20 uA drawn from the output
save v(out)
dc vstep 0 0.5 0.005
write buffer.raw v(out)
alter iload dc = -20u
dc vstep 0 0.5 0.005
write buffer.raw v(out)
alter iload dc = 0

* small step at the common mode
save v(ins) v(hold_node) v(out)
tran 20p 60n
write buffer.raw v(ins) v(hold_node) v(out)
.endc

.end
