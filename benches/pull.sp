* supply pull: CLK at TRIM 128 over VDD 2.1 to 2.5 V and VDDD 1.08 to 1.32 V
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

foreach supply 2.1 2.3 2.5
  foreach logic 1.08 1.2 1.32
    alterparam vdd=$supply
    alterparam vddd=$logic
    reset
    set name = "pull_{$supply}_{$logic}.txt"
    echo case pull_{$supply}_{$logic}
    tran 5n 20u uic
    rusage time
    wrdata $name v(clkroot) v(x1.clk) v(vdd) v(vddd)
  end
end
.endc
.end
