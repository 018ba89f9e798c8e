* refstart: reference start-up on the drawn core after VDD ramps, EN rising and VDD brown-outs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/core.spice
.include $ROOT/cells/rail.spice
.include $ROOT/cells/wireloads.spice

.param vdd=2.3 vddd=1.2
* logic high 0.1 % below VDDD, as in benches/fixture.spice
.param vhigh={0.999*vddd}
.options method=gear reltol=1e-4

* CASE TIMING
* ramp: VDD rise time. dip: start of a 30 us brown-out to dip_level, with VDD back 32 us after dip.
* EN rises at en_on, falls at en_off and rises again at en_back. Unused events lie beyond the end of
* the run.
.param ramp=10u dip=1 dip_level=0.6 en_on=0.1u en_off=1 en_back=2

* SUPPLIES AND CONTROLS
* The DC values give the running state for the operating point, and every transient starts from uic.
vvdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd} {dip} {vdd} {dip+1u} {dip_level} {dip+31u} {dip_level} {dip+32u} {vdd})
vvddd vddd 0 {vddd}
ven en_src 0 dc {vhigh} pwl(0 0 {en_on} 0 {en_on+5n} {vhigh} {en_off} {vhigh} {en_off+5n} 0 {en_back} 0 {en_back+5n} {vhigh})
ren en_src en_pad 1k
xen en en_pad vddd 0 sg13g2_buf_1

* TRIM 128 through kit buffers
xhigh trim_high vddd vddd 0 sg13g2_buf_1
xlow trim_low 0 vddd 0 sg13g2_buf_1

* CORE WITH THE RAIL ON IRAIL
* The ring inside the core loads IRING, and the rail loads IRAIL through vref, which reads the
* reference current through its IRAIL branch, a quarter of a reference branch.
xcore vdd 0 en trim_high trim_low trim_low trim_low trim_low trim_low trim_low trim_low irail rail outp outn core
vref irail irail_rail 0
xrail vdd 0 irail_rail rail rail

.control
save i(vref) v(vdd) v(en)

* RUNNING STATE
op
let running_ua = 1e6 * i(vref)
print running_ua

* CASES
echo case ramp10
tran 20n 50u 0 0.1u uic
rusage time
wrdata refstart_ramp10.txt v(vdd) v(en) i(vref)

alterparam ramp=1m
reset
echo case ramp1m
tran 20n 1.04m 0 0.1u uic
rusage time
wrdata refstart_ramp1m.txt v(vdd) v(en) i(vref)

alterparam ramp=10u
alterparam en_on=100u
reset
echo case enable
tran 20n 140u 0 0.1u uic
rusage time
wrdata refstart_enable.txt v(vdd) v(en) i(vref)

alterparam en_on=0.1u
alterparam en_off=20u
alterparam en_back=40u
reset
echo case reenable
tran 20n 65u 0 0.1u uic
rusage time
wrdata refstart_reenable.txt v(vdd) v(en) i(vref)

* EN is held high through both brown-outs, because an EN restart would hide a reference that stays off.
alterparam en_off=1
alterparam en_back=2
alterparam dip=40u
reset
echo case brownout06
tran 20n 97u 0 0.1u uic
rusage time
wrdata refstart_brownout06.txt v(vdd) v(en) i(vref)

alterparam dip_level=1.2
reset
echo case brownout12
tran 20n 97u 0 0.1u uic
rusage time
wrdata refstart_brownout12.txt v(vdd) v(en) i(vref)

.endc
.end
