* trim range: CLK at TRIM 0 and 255, each at -40, 27 and 105 C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/osc.spice
.include $ROOT/benches/fixture.spice

.param vdd=2.3 vddd=1.2 trim=0
.param vhigh={0.999*vddd}
.options method=trap reltol=1e-4

vdd vdd 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vddd})
ven endrive 0 pwl(0 0 2u 0 2.005u {vhigh})
ren endrive enin 1k
x1 vdd vddd vddd 0 enin clkroot osc_fixture trim={trim}

.control
save v(clkroot) v(x1.clk) v(vdd) v(vddd)
foreach celsius -40 27 105
  foreach code 0 255
    alterparam trim=$code
    reset
    option temp=$celsius
    set name = "trim_{$code}_{$celsius}.txt"
    echo case trim_{$code}_{$celsius}
    * TRIM 255 settles within 12 us (post.FAST_SETTLED), TRIM 0 needs 20 us (post.SETTLED)
    if $code = 255
      tran 5n 12u uic
    else
      tran 5n 20u uic
    end
    rusage time
    wrdata $name v(clkroot) v(x1.clk) v(vdd) v(vddd)
  end
end
.endc
.end
