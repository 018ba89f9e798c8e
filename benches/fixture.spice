* OSCILLATOR WITH ITS DRIVERS AND LOAD
* TRIM is static in every bench of this fixture, so each bit is a copy of VDDD or VSS (a VCVS on
* VDDD, which follows the supply ramp as a logic output would) rather than a kit inverter. The eight
* inverters were idle devices: the trim bench at tt and ss_cold and the drift bench at tt gave the
* same frequencies within 0.008 % without them and took 14 to 25 % less analysis time (doc/failures.rst).
* EN reaches the oscillator from the bench's source through its 1 kohm, because a kit buffer there
* was idle after its one edge as well. CLK drives the counter's clock root: a kit buffer whose load
* is the clock pins of 32 flops (2.77 fF each, typical Liberty of sg13g2_dfrbpq_1), drawn as one
* cap_cmim. VDDO feeds the oscillator's VDDD pin alone, so its current can be measured apart from
* the clock root. The EN level sits 0.1 % below VDDD (vhigh): exactly at VDDD behind 1 kohm, the
* input PMOS of a kit cell sat at V_GS = 0 on a node that only its gate current set, and ngspice
* stopped there with a time step too small.
.subckt osc_fixture VDD VDDO VDDD VSS ENIN CLKROOT params: trim=128
etrim7 trim7 VSS VDDD VSS {floor(trim/128)-2*floor(trim/256)}
etrim6 trim6 VSS VDDD VSS {floor(trim/64)-2*floor(trim/128)}
etrim5 trim5 VSS VDDD VSS {floor(trim/32)-2*floor(trim/64)}
etrim4 trim4 VSS VDDD VSS {floor(trim/16)-2*floor(trim/32)}
etrim3 trim3 VSS VDDD VSS {floor(trim/8)-2*floor(trim/16)}
etrim2 trim2 VSS VDDD VSS {floor(trim/4)-2*floor(trim/8)}
etrim1 trim1 VSS VDDD VSS {floor(trim/2)-2*floor(trim/4)}
etrim0 trim0 VSS VDDD VSS {trim-2*floor(trim/2)}
xosc VDD VDDO VSS ENIN trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 clk osc

xroot CLKROOT clk VDDD VSS sg13g2_buf_1
xpins CLKROOT VSS cap_cmim w=7.7u l=7.7u
.ends osc_fixture
