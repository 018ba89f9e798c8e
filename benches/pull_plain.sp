* supply pull of the plain ring: CLK over VDD 2.1 to 2.5 V and VDDD 1.08 to 1.32 V
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/plain_ring.spice

.param vdd=2.3 vddd=1.2
.param vhigh={0.999*vddd}
.options method=trap reltol=1e-4

* PLAIN RING WITH ITS DRIVER AND LOAD
* EN comes through a kit buffer and CLK drives the same clock root as in osc_fixture
* (benches/fixture.spice). The ring draws nothing from VDD, which is swept only to keep
* the cases of the pull bench.
.subckt plain_fixture VDDO VDDD VSS ENIN CLKROOT
xen en ENIN VDDD VSS sg13g2_buf_1
xring VDDO VSS en clk plain_ring
xroot CLKROOT clk VDDD VSS sg13g2_buf_1
xpins CLKROOT VSS cap_cmim w=7.7u l=7.7u
.ends plain_fixture

vdd vdd 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vddd})
ven endrive 0 pwl(0 0 2u 0 2.005u {vhigh})
ren endrive enin 1k
x1 vddd vddd 0 enin clkroot plain_fixture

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
