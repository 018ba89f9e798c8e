* refstart: reference start-up after a 10 us and a 1 ms VDD ramp and after EN rises
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/ref.spice
.include ../cells/rstring.spice
.include ../cells/wireloads.spice
.param vdd=2.3 vddd=1.2
.options method=gear reltol=1e-4

* REFERENCE AT TRIM 128 WITH STAND-IN LOADS
.subckt refstart_dut VDD VDDD VSS ENIN IRING LOAD
xen EN ENIN VDDD VSS sg13g2_buf_1
xtrim7 TRIM7 VDDD VDDD VSS sg13g2_buf_1
xtrim6 TRIM6 VSS VDDD VSS sg13g2_buf_1
xtrim5 TRIM5 VSS VDDD VSS sg13g2_buf_1
xtrim4 TRIM4 VSS VDDD VSS sg13g2_buf_1
xtrim3 TRIM3 VSS VDDD VSS sg13g2_buf_1
xtrim2 TRIM2 VSS VDDD VSS sg13g2_buf_1
xtrim1 TRIM1 VSS VDDD VSS sg13g2_buf_1
xtrim0 TRIM0 VSS VDDD VSS sg13g2_buf_1
xref VDD VSS EN RT IRING IRAIL ref
xstring RT TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VSS rstring
xring LOAD LOAD VSS VSS sg13_lv_nmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrail1 IRAIL IRAIL STACK VSS sg13_hv_nmos w=8u l=10u ng=1 as=3.2p ad=3.2p ps=16.8u pd=16.8u
xrail2 STACK STACK VSS VSS sg13_hv_nmos w=8u l=10u ng=1 as=3.2p ad=3.2p ps=16.8u pd=16.8u
.ends

* RUNNING STATE
vdd_known vdd_known 0 {vdd}
vddd_known vddd_known 0 {vddd}
ven_known en_known 0 {vddd}
xknown vdd_known vddd_known 0 en_known iring_known load_known refstart_dut
vknown iring_known load_known 0
.nodeset v(xknown.xref.gate_n)=0.8 v(xknown.xref.gate_p)={vdd-0.8}

* 10 US RAMP
vdd_fast vdd_fast 0 pwl(0 0 10u {vdd})
vddd_fast vddd_fast 0 {vddd}
ven_fast en_fast 0 {vddd}
xfast vdd_fast vddd_fast 0 en_fast iring_fast load_fast refstart_dut
vfast iring_fast load_fast 0

* 1 MS RAMP
vdd_slow vdd_slow 0 pwl(0 0 1m {vdd})
vddd_slow vddd_slow 0 {vddd}
ven_slow en_slow 0 {vddd}
xslow vdd_slow vddd_slow 0 en_slow iring_slow load_slow refstart_dut
vslow iring_slow load_slow 0

* EN RISING AT 100 US
vdd_enable vdd_enable 0 pwl(0 0 10u {vdd})
vddd_enable vddd_enable 0 {vddd}
ven_enable en_enable 0 pwl(0 0 100u 0 100.005u {vddd})
xenable vdd_enable vddd_enable 0 en_enable iring_enable load_enable refstart_dut
venable iring_enable load_enable 0

.control
save i(vknown) i(vfast) i(vslow) i(venable)
op
let running = i(vknown)
set running = "$&running"
tran 20n 1.06m 0 0.5u
let iref = $running
let band = 0.05 * iref

* Last time outside the band, from each ramp end or the EN edge
let fast_out = time * (abs(i(vfast) - iref) gt band)
let slow_out = time * (abs(i(vslow) - iref) gt band)
let enable_out = time * (abs(i(venable) - iref) gt band)
let settle10_us = 1e6 * (vecmax(fast_out) - 10u)
let settle1m_us = 1e6 * (vecmax(slow_out) - 1m)
let settle_en_us = 1e6 * (vecmax(enable_out) - 100u)
if settle10_us lt 0
  let settle10_us = 0
end
if settle1m_us lt 0
  let settle1m_us = 0
end
if settle_en_us lt 0
  let settle_en_us = 0
end

* A case that ends outside the band never settled, so no figure is printed
let final = length(time) - 1
let inside = (fast_out[final] eq 0) * (slow_out[final] eq 0) * (enable_out[final] eq 0)
let iref_ua = 1e6 * iref
if (iref gt 0.1u) * inside
  compose worst values $&settle10_us $&settle1m_us $&settle_en_us
  let settle_us = vecmax(worst)
  print settle_us settle10_us settle1m_us settle_en_us iref_ua
else
  echo refstart: the reference current never settled in the 5 % band about $&iref_ua uA
end
.endc
.end
