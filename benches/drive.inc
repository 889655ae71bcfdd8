* digital drive
* clk, en and trim come from vddd-level sources through 1 kohm with 1 ns edges
.param tclk = 1u
.param ten = 2u
vclks clks 0 pulse(0 {vddd} 0.5u 1n 1n {tclk/2-1n} {tclk})
rclk clks CLK 1k
vtr0s tr0s 0 0
vtr1s tr1s 0 0
vtr2s tr2s 0 0
vtr3s tr3s 0 {vddd}
rtr0 tr0s TRIM0 1k
rtr1 tr1s TRIM1 1k
rtr2 tr2s TRIM2 1k
rtr3 tr3s TRIM3 1k

* self-trim off, iref pin open
vcals cals 0 0
rcal cals CAL 1k
rirf IREF 0 1g
vdddsrc vddds 0 {vddd}
rvddd vddds VDDD 1
cvddd VDDD 0 10p
