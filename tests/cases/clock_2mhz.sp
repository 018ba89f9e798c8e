* known-answer clock for the measurement tests
v1 clk 0 pulse(0 1.2 100n 20n 20n 230n 500n)
r1 clk 0 1meg
.control
set wr_singlescale=0
tran 1n 5u
wrdata clock_2mhz.txt v(clk)
.endc
.end
