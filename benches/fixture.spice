* OSCILLATOR WITH ITS DRIVERS AND LOAD
* TRIM reaches the oscillator through kit inverters on VDDD, as from the output stage of the
* logic's flops (sg13g2_inv_1 is the output stage of sg13g2_buf_1, at half its transistors), and
* EN through a kit buffer. CLK drives the counter's clock root: a kit buffer whose load is the
* clock pins of 32 flops (2.77 fF each, typical Liberty of sg13g2_dfrbpq_1), drawn as one cap_cmim.
* VDDO feeds the oscillator's VDDD pin alone, so its current can be measured apart from the
* drivers. Bench levels come through 1 kohm, each TRIM bit as its complement.
* A logic high sits 0.1 % below VDDD (vhigh). Exactly at VDDD behind 1 kohm, the input PMOS of a
* kit cell sits at V_GS = 0 on a node that only its gate current sets, and ngspice stopped there
* with a time step too small.
.subckt osc_fixture VDD VDDO VDDD VSS ENIN CLKROOT params: trim=128
vbit7 drive7 VSS {vhigh*(1-(floor(trim/128)-2*floor(trim/256)))}
rbit7 drive7 bit7 1k
vbit6 drive6 VSS {vhigh*(1-(floor(trim/64)-2*floor(trim/128)))}
rbit6 drive6 bit6 1k
vbit5 drive5 VSS {vhigh*(1-(floor(trim/32)-2*floor(trim/64)))}
rbit5 drive5 bit5 1k
vbit4 drive4 VSS {vhigh*(1-(floor(trim/16)-2*floor(trim/32)))}
rbit4 drive4 bit4 1k
vbit3 drive3 VSS {vhigh*(1-(floor(trim/8)-2*floor(trim/16)))}
rbit3 drive3 bit3 1k
vbit2 drive2 VSS {vhigh*(1-(floor(trim/4)-2*floor(trim/8)))}
rbit2 drive2 bit2 1k
vbit1 drive1 VSS {vhigh*(1-(floor(trim/2)-2*floor(trim/4)))}
rbit1 drive1 bit1 1k
vbit0 drive0 VSS {vhigh*(1-(trim-2*floor(trim/2)))}
rbit0 drive0 bit0 1k
xtrim7 trim7 bit7 VDDD VSS sg13g2_inv_1
xtrim6 trim6 bit6 VDDD VSS sg13g2_inv_1
xtrim5 trim5 bit5 VDDD VSS sg13g2_inv_1
xtrim4 trim4 bit4 VDDD VSS sg13g2_inv_1
xtrim3 trim3 bit3 VDDD VSS sg13g2_inv_1
xtrim2 trim2 bit2 VDDD VSS sg13g2_inv_1
xtrim1 trim1 bit1 VDDD VSS sg13g2_inv_1
xtrim0 trim0 bit0 VDDD VSS sg13g2_inv_1
xen en ENIN VDDD VSS sg13g2_buf_1

xosc VDD VDDO VSS en trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 clk osc

xroot CLKROOT clk VDDD VSS sg13g2_buf_1
xpins CLKROOT VSS cap_cmim w=7.7u l=7.7u
.ends osc_fixture
