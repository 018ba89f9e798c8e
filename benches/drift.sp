* drift: CLK at TRIM 128 from -40 to 105 C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/osc.spice
.include $ROOT/benches/fixture.spice

.param vdd=2.3 vddd=1.2 trim=128
.param vhigh={0.999*vddd}
.options method=trap reltol=1e-4

vdd vdd 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vddd})
ven endrive 0 pwl(0 0 2u 0 2.005u {vhigh})
ren endrive enin 1k
x1 vdd vddd vddd 0 enin clkroot osc_fixture trim={trim}

.control
save v(clkroot) v(x1.clk) v(vdd) v(vddd)
foreach celsius -40 0 27 65 105
  reset
  option temp=$celsius
  set name = "drift_{$celsius}.txt"
  echo case drift_{$celsius}
  tran 5n 20u uic
  rusage time
  wrdata $name v(clkroot) v(x1.clk) v(vdd) v(vddd)
end
.endc
.end
