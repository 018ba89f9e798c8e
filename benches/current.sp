* supply current at two TRIM codes about 2.2 MHz, over whole CLK periods, and with EN low
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/osc.spice
.include $ROOT/benches/fixture.spice

* EN falls at enoff, which the running cases leave beyond their end
.param vdd=2.3 vddd=1.2 trim=144 enoff=1
.param vhigh={0.999*vddd}
.options method=trap reltol=1e-4

* VDDO feeds the oscillator's VDDD pin alone, so its current is read apart from the drivers.
vdd vdd 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vddd})
vddo vddo 0 pwl(0 0 1u {vddd})
ven endrive 0 pwl(0 0 2u 0 2.005u {vhigh} {enoff} {vhigh} {enoff+5n} 0)
ren endrive enin 1k
x1 vdd vddo vddd 0 enin clkroot osc_fixture trim={trim}

.control
save v(clkroot) v(x1.clk) v(vdd) v(vddd) i(vdd) i(vddo) v(enin)
foreach code 144 176
  alterparam trim=$code
  reset
  set name = "current_{$code}.txt"
  echo case current_{$code}
  tran 5n 22u uic
  rusage time
  wrdata $name v(clkroot) v(x1.clk) v(vdd) v(vddd) i(vdd) i(vddo) v(enin)
end

* EN LOW
* EN falls at 22 us after a normal start, and the currents are read from 150 to 190 us (post.OFF_WINDOWS).
alterparam trim=128
alterparam enoff=22e-6
reset
echo case current_off
tran 5n 190u uic
rusage time
wrdata current_off.txt v(clkroot) v(x1.clk) v(vdd) v(vddd) i(vdd) i(vddo) v(enin)
.endc
.end
