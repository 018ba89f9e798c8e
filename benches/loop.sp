* calibration loop: oscillator on transistors, tagclock_cal in Icarus, eight CAL pulses
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/osc.spice

.param vdd=2.3 vddd=1.2
* BENCH TIMING
* EN rises at en_at, RSTN at rstn_at, and eight 116 us CAL pulses (50 % points) follow every 126 us
* from cal_at. The 10 us gaps are the shortest that the datasheet allows. The logic high sits
* high_share of VDDD (0.1 % below it, as in benches/fixture.spice). make loop-timing moves these.
.param en_at=2u rstn_at=20u cal_at=42u high_share=0.999
.param vhigh={high_share*vddd}
* ngspice drops trtol to 1 once XSPICE devices are present, which doubles the time points.
* xtrtol=7 keeps the trtol of the other benches, so their frequencies compare.
.options method=trap reltol=1e-4 xtrtol=7

* SUPPLIES
vvdd vdd 0 pwl(0 0 1u {vdd})
vvddd vddd 0 pwl(0 0 1u {vddd})

* BENCH CONTROLS
ven en_src 0 pwl(0 0 {en_at} 0 {en_at+5n} {vhigh})
vrstn rstn_src 0 pwl(0 0 {rstn_at} 0 {rstn_at+5n} {vhigh})
vcal cal_src 0 pwl(0 0
+ {cal_at} 0 {cal_at+5n} {vhigh} {cal_at+116u} {vhigh} {cal_at+116u+5n} 0
+ {cal_at+126u} 0 {cal_at+126u+5n} {vhigh} {cal_at+242u} {vhigh} {cal_at+242u+5n} 0
+ {cal_at+252u} 0 {cal_at+252u+5n} {vhigh} {cal_at+368u} {vhigh} {cal_at+368u+5n} 0
+ {cal_at+378u} 0 {cal_at+378u+5n} {vhigh} {cal_at+494u} {vhigh} {cal_at+494u+5n} 0
+ {cal_at+504u} 0 {cal_at+504u+5n} {vhigh} {cal_at+620u} {vhigh} {cal_at+620u+5n} 0
+ {cal_at+630u} 0 {cal_at+630u+5n} {vhigh} {cal_at+746u} {vhigh} {cal_at+746u+5n} 0
+ {cal_at+756u} 0 {cal_at+756u+5n} {vhigh} {cal_at+872u} {vhigh} {cal_at+872u+5n} 0
+ {cal_at+882u} 0 {cal_at+882u+5n} {vhigh} {cal_at+998u} {vhigh} {cal_at+998u+5n} 0)
* Each control reaches its pin through its 1 kohm alone. Kit buffers here were idle after their
* edges, and without them and the TRIM inverters the first 280 us at tt gave the same start
* frequency and settling time in 13 % less analysis time (doc/failures.rst).
ren en_src en 1k
rrstn rstn_src rstn 1k
rcal cal_src cal 1k

* OSCILLATOR
xosc vdd vddd 0 en trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 clk osc

* COUNTER CLOCK ROOT
* 28 flops of tagclock_cal after synthesis, 2.77 fF each (CLK of sg13g2_dfrbpq_1, typical Liberty)
xroot clk_root clk vddd 0 sg13g2_buf_1
xpins clk_root 0 cap_cmim w=7.15u l=7.15u

* LOGIC
.model to_logic adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=50p fall_delay=50p
.model to_analog dac_bridge out_low=0 out_high={vhigh} t_rise=150p t_fall=150p
* TRIM leaves the bridge as a fraction of VDDD, so each bit follows the logic rail as a flop would
.model to_share dac_bridge out_low=0 out_high=1 t_rise=150p t_fall=150p
.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/loop.vvp"]
ainputs [clk_root rstn en cal] [clk_d rstn_d en_d cal_d] to_logic
asearch [clk_d rstn_d en_d cal_d] [trim7_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d done_d] search
aoutputs [trim7_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [trim7_q trim6_q trim5_q trim4_q trim3_q trim2_q trim1_q trim0_q] to_share
adone [done_d] [done_q] to_analog

* TRIM DRIVERS
* DONE meets nothing but the saved waveform, so it has no driver.
btrim7 trim7 0 v=v(vddd)*v(trim7_q)
btrim6 trim6 0 v=v(vddd)*v(trim6_q)
btrim5 trim5 0 v=v(vddd)*v(trim5_q)
btrim4 trim4 0 v=v(vddd)*v(trim4_q)
btrim3 trim3 0 v=v(vddd)*v(trim3_q)
btrim2 trim2 0 v=v(vddd)*v(trim2_q)
btrim1 trim1 0 v=v(vddd)*v(trim1_q)
btrim0 trim0 0 v=v(vddd)*v(trim0_q)

* The operating point of the whole circuit does not converge, so the run starts from uic
* with ramped supplies.
* TRIM and DONE are written on the 5 ns grid of linearize, and CLK keeps every time point,
* since its periods are measured to 0.1 %.
* d_cosim takes no delay here. With delay=200p, ngspice backed up a rejected step past an event
* at ss_cold and the Icarus shim stopped with a time reversal.
.control
save v(clk) v(vddd) v(cal) v(done_q) v(trim7) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 5n 1060u uic
rusage time
wrdata loop_clk.txt v(clk) v(vddd) v(cal)
linearize v(done_q) v(trim7) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
wrdata loop_logic.txt v(done_q) v(trim7) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end
