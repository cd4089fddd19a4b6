hold_noise: both sides in hold, buffer noise plus sampled kT/C
* ==============================================================================
* hold_noise.sp   .noise of the differential output and hold capacitances
* ==============================================================================
* The hold nodes take their DC level through noiseless 10 Mohm resistors. The
* output noise is integrated from 12.2 kHz, the bin spacing of a 4096-point
* record at 50 MS/s, so that every bin the ADC can resolve is counted.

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
* Both sides
* ------------------------------------------------------------------------------
vinp  insp 0    {vcm} ac 0
vinn  insn 0    {vcm}
rinp  insp inp  100
rinn  insn inn  100
xswp  vdd  0    inp  holdp tr  trb  ho   hob  gatep bootstrap_switch
xswn  vdd  0    inn  holdn tr  trb  ho   hob  gaten bootstrap_switch
xcxp  gatep holdn cap_cmim w=2.6u l=2.6u
xcxn  gaten holdp cap_cmim w=2.6u l=2.6u
rdcp  insp holdp 10meg noisy=0
rdcn  insn holdn 10meg noisy=0
xchp1 holdp 0   cap_cmim w=12.86u l=12.86u
xchp2 holdp 0   cap_cmim w=12.86u l=12.86u
xchp3 holdp 0   cap_cmim w=12.86u l=12.86u
xchp4 holdp 0   cap_cmim w=12.86u l=12.86u
xchp5 holdp 0   cap_cmim w=12.86u l=12.86u
xchp6 holdp 0   cap_cmim w=12.86u l=12.86u
xchn1 holdn 0   cap_cmim w=12.86u l=12.86u
xchn2 holdn 0   cap_cmim w=12.86u l=12.86u
xchn3 holdn 0   cap_cmim w=12.86u l=12.86u
xchn4 holdn 0   cap_cmim w=12.86u l=12.86u
xchn5 holdn 0   cap_cmim w=12.86u l=12.86u
xchn6 holdn 0   cap_cmim w=12.86u l=12.86u
xbufp vdd  0    holdp outp gp  gp   nb   nc   ps   pdb  fvf_buffer
xbufn vdd  0    holdn outn gn  gn   nb   nc   ps   pdb  fvf_buffer
xlp   outp 0    cap_cmim w=25.8u l=25.8u
xln   outn 0    cap_cmim w=25.8u l=25.8u
icap  0    holdp dc 0 ac 0

* ------------------------------------------------------------------------------
* rppd thermal noise check
* ------------------------------------------------------------------------------
vrt   rtop 0    dc 0 ac 0
xrt   rtop rbot 0    rppd w=2u l=19u b=0
rrt   rbot 0    1e12 noisy=0
vrs   rstop 0   1
xrs   rstop 0   0    rppd w=2u l=19u b=0

.control
shell rm -f hold_noise.raw
set appendwrite

* buffer noise in hold
noise v(outp,outn) vinp dec 20 12.207e3 1e10
setplot noise1
write hold_noise.raw onoise_spectrum

* hold capacitance at 1 MHz
alter @icap[acmag] = 1
ac lin 1 1e6 1e6
write hold_noise.raw v(holdp)

* tracking capacitance at 1 GHz
* After an ac run the vector vdd holds that node's ac value, zero, so the
* clock levels come from the supply source's dc value.
let supply = @vdd[dc]
alter vtr dc = $&supply
alter vtrb dc = 0
alter vho dc = 0
alter vhob dc = $&supply
ac lin 1 1e9 1e9
write hold_noise.raw v(holdp)

* rppd: voltage noise against 4kTR
alter @icap[acmag] = 0
op
write hold_noise.raw i(vrs)
noise v(rbot) vrt lin 1 1e6 1e6
setplot noise3
write hold_noise.raw onoise_spectrum
.endc

.end
