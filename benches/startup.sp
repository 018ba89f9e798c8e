* start-up: CLK after a 10 us VDD ramp, against its frequency over 90 to 100 us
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

vdd vdd 0 pwl(0 0 10u {vdd})
vddd vddd 0 {vddd}
ven endrive 0 pwl(0 0 0.2u 0 0.205u {vhigh})
ren endrive enin 1k
x1 vdd vddd vddd 0 enin clkroot osc_fixture trim={trim}

.control
save v(clkroot) v(x1.clk) v(vdd) v(vddd)
echo case startup
tran 5n 100u uic
wrdata startup.txt v(clkroot) v(x1.clk) v(vdd) v(vddd)
rusage time
.endc
.end
