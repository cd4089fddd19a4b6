fvf_loop: FVF loop gain broken at the gate of M2, track and hold
* ==============================================================================
* fvf_loop.sp   loop gain by series voltage and shunt current injection
* ==============================================================================
* The loop is opened between node G (g) and the gate of M2 (g2). A series
* voltage run and a shunt current run give the loop gain with both sides'
* loads kept, so M2's gate capacitance still loads node G.
* In track the switch gate sits near VDD, not boosted, because a DC operating
* point holds no charge on the boost capacitor.

.param vdd=1.2
.param vin=0.30

* ------------------------------------------------------------------------------
* Supply, bias and static clocks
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
* Input, switch, hold capacitor and buffer
* ------------------------------------------------------------------------------
vin   ins  0    {vin}
rin   ins  in   100
xsw   vdd  0    in   hold tr   trb  ho   hob  gate bootstrap_switch
rdc   ins  hold 10meg
xch1  hold 0    cap_cmim w=12.86u l=12.86u
xch2  hold 0    cap_cmim w=12.86u l=12.86u
xch3  hold 0    cap_cmim w=12.86u l=12.86u
xch4  hold 0    cap_cmim w=12.86u l=12.86u
xch5  hold 0    cap_cmim w=12.86u l=12.86u
xch6  hold 0    cap_cmim w=12.86u l=12.86u
xbuf  vdd  0    hold out  g    g2   nb   nc   ps   pdb  fvf_buffer
xload out  0    cap_cmim w=25.8u l=25.8u

* ------------------------------------------------------------------------------
* Loop break
* ------------------------------------------------------------------------------
vinj  g2   g    dc 0 ac 0
iinj  0    g    dc 0 ac 0

* ------------------------------------------------------------------------------
* Node Z probe
* ------------------------------------------------------------------------------
iz    0    xbuf.z dc 0 ac 0

.control
set appendwrite
shell rm -f fvf_loop.raw

* hold, then track, each at the bottom, middle and top of the input range
* The sweeps start near three decades below the dominant pole, so |T| at the
* first point is its DC value. In hold, rdc and the hold capacitors add a
* doublet near 10 kHz, so there the DC value is the one with rdc tying the
* hold node.
foreach mode 0 1
  if $mode = 1
    * After an ac run the vector vdd is that node's ac value, zero, so the
    * clock levels are taken from the supply source's dc value.
    let supply = @vdd[dc]
    alter vtr dc = $&supply
    alter vtrb dc = 0
    alter vho dc = 0
    alter vhob dc = $&supply
  end
  foreach level 0.10 0.30 0.50
    alter vin dc = $level
    alter @iinj[acmag] = 0
    alter @vinj[acmag] = 1
    ac dec 40 1e3 1e10
    write fvf_loop.raw v(g) v(g2)
    alter @vinj[acmag] = 0
    alter @iinj[acmag] = 1
    ac dec 40 1e3 1e10
    write fvf_loop.raw i(vinj)
  end
end

* node Z's impedance with the loop closed and the shifter's transfer, hold at
* the middle of the range
let supply = @vdd[dc]
alter vtr dc = 0
alter vtrb dc = $&supply
alter vho dc = $&supply
alter vhob dc = 0
alter vin dc = 0.30
alter @iinj[acmag] = 0
alter @iz[acmag] = 1
ac dec 40 1e3 1e10
write fvf_loop.raw v(xbuf.z) v(g)
.endc

.end
