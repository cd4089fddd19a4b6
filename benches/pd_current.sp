pd_current: whole macro in sleep, sequencer as kit standard cells
* ==============================================================================
* pd_current.sp   supply current in power-down, CLK static low and high
* ==============================================================================
* Each macro has its own supply, and its reference current is fed from that
* supply with finite compliance, so current into IREF counts too. The idle
* current is taken from a transient to avoid a false operating point.

.include ../circuits/track_hold_core.spice
.include ../circuits/ilium_track.spice
.include ../build/logic/wake_sequencer_cells.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2
.param vcm=0.30

* ------------------------------------------------------------------------------
* Supplies, references and control
* ------------------------------------------------------------------------------
vddl  vddl 0    {vdd}
vddh  vddh 0    {vdd}
brefl vddl irefl i=20u*tanh(max(v(vddl,irefl),0)/0.05)
brefh vddh irefh i=20u*tanh(max(v(vddh,irefh),0)/0.05)
vpd   pd   0    {vdd}
vclkl clkl 0    0
vclkh clkh 0    {vdd}
vc4   c4   0    0
vc3   c3   0    0
vc2   c2   0    0
vc1   c1   0    0
vc0   c0   0    0
vinp  inps 0    {vcm}
vinn  inns 0    {vcm}
rinpl inps inpl 100
rinnl inns innl 100
rinph inps inph 100
rinnh inns innh 100

* ------------------------------------------------------------------------------
* Macros and SAR DAC loads
* ------------------------------------------------------------------------------
xlow  vddl 0    inpl innl outpl outnl clkl pd irefl c4 c3 c2 c1 c0 readyl ilium_track
xhigh vddh 0    inph innh outph outnh clkh pd irefh c4 c3 c2 c1 c0 readyh ilium_track
xlpl  outpl 0   cap_cmim w=25.8u l=25.8u
xlnl  outnl 0   cap_cmim w=25.8u l=25.8u
xlph  outph 0   cap_cmim w=25.8u l=25.8u
xlnh  outnh 0   cap_cmim w=25.8u l=25.8u

.control
tran 100p 200n
meas tran idd_low avg i(vddl) from=100n to=200n
meas tran idd_high avg i(vddh) from=100n to=200n
let ipd_low_ua = -1e6*idd_low
let ipd_high_ua = -1e6*idd_high
let ipd_ua = ipd_low_ua
if ipd_high_ua > ipd_low_ua
  let ipd_ua = ipd_high_ua
end
print ipd_low_ua ipd_high_ua ipd_ua
.endc

.end
