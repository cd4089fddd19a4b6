headroom: saturation margins over the full-scale input, DC and tracking
* ==============================================================================
* headroom.sp   least VDS - VDSsat at nodes X, Y and G
* ==============================================================================
* xbuf takes a DC sweep of its input. xtbuf sits behind a switch that tracks
* one period of the 24.2 MHz full-scale input after a 20 ns hold. The shifter
* sleep switch is left out because it works in triode by design.

.param vdd=1.2
.param vcm=0.30 vamp=0.2 fin=24.21875e6

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
vdd   vdd  0    {vdd}
bref  vdd  iref i=20u*tanh(max(v(vdd,iref),0)/0.05)
ven   en   0    {vdd}
xbias vdd  0    iref en   pdb  nb   nc   ps   bias

* ------------------------------------------------------------------------------
* DC sweep of one buffer
* ------------------------------------------------------------------------------
vin   ins  0    {vcm}
rin   ins  in   100
xbuf  vdd  0    in   out  g    g    nb   nc   ps   pdb  fvf_buffer
xload out  0    cap_cmim w=25.8u l=25.8u

* ------------------------------------------------------------------------------
* Tracking: switch, hold capacitor and buffer
* ------------------------------------------------------------------------------
vtr   tr   0    pwl(0 0 20n 0 20.1n {vdd})
vtrb  trb  0    pwl(0 {vdd} 20n {vdd} 20.1n 0)
vho   ho   0    pwl(0 {vdd} 19.7n {vdd} 19.8n 0)
vhob  hob  0    pwl(0 0 19.7n 0 19.8n {vdd})
vtin  tins 0    sin({vcm} {vamp} {fin} 0 0 0)
rtin  tins tin  100
xsw   vdd  0    tin  thold tr trb ho hob tgate bootstrap_switch
xch1  thold 0   cap_cmim w=12.86u l=12.86u
xch2  thold 0   cap_cmim w=12.86u l=12.86u
xch3  thold 0   cap_cmim w=12.86u l=12.86u
xch4  thold 0   cap_cmim w=12.86u l=12.86u
xch5  thold 0   cap_cmim w=12.86u l=12.86u
xch6  thold 0   cap_cmim w=12.86u l=12.86u
xtbuf vdd  0    thold tout tg  tg   nb   nc   ps   pdb  fvf_buffer
xtload tout 0   cap_cmim w=25.8u l=25.8u
* The transient starts in hold with the switch open, where only leakage holds
* the hold node. Without a start for it gmin stepping does not reach the
* operating point at ss, -40 C and 1.26 V; from the input's common mode it
* does at each corner and supply that the bench runs.
.nodeset v(thold)={vcm}

.control
shell rm -f headroom.raw
set appendwrite

* M1 and M2 at node X, the sinks at node Y, the shifter source at node G
set devices = ( xm1.nsg13_lv_pmos xm2.nsg13_lv_pmos xmbc.nsg13_lv_nmos xmb.nsg13_lv_nmos xmps.nsg13_lv_pmos )

save none
save v(out) v(xbuf.y) v(g) @n.xbuf.xm1.nsg13_lv_pmos[ids]
foreach device $devices
  save @n.xbuf.{$device}[vsat] @n.xbuf.{$device}[vds] @n.xbuf.{$device}[vdss]
end
dc vin 0.10 0.50 0.01
write headroom.raw all

save none
save v(tout) v(xtbuf.y) v(tg)
foreach device $devices
  save @n.xtbuf.{$device}[vsat]
end
tran 20p 90n
write headroom.raw all
.endc

.end
