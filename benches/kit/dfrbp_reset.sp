Lone kit flop sg13g2_dfrbp_1 reset through its RESET_B pin, as the phase detector resets it

* The phase detector resets each flop on every reference cycle, with the clock still.  Inside
* the flop the stack node net9 between XN5 (gate clkpos) and XN6 (gate net4) then floats: RESET_B
* turns XN7 off and net4 falls as net6 rises, and the node is pulled below ground until its
* junctions conduct.  This deck has nothing but the kit's cells and sources.

* flop clocked once with D high, so Q is high when the reset comes
Vdd vdd 0 {vdd}
Vclk clks 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 3n 0 3.05n {vdd})
Xinv clk clks vdd 0 sg13g2_inv_1
Xtie high vdd 0 sg13g2_tiehi
Xff q qb clk high rstb vdd 0 sg13g2_dfrbp_1

* 0.3 ns reset pulses every 10 ns from a kit inverter, as the phase detector's reset lasts
Vrst rsts 0 pulse(0 {vdd} 10n 50p 50p 0.3n 10n)
Xinvr rstb rsts vdd 0 sg13g2_inv_1

* Trap with a 1 ps step, so that the step does not shape the node
.tran 1p 40n 0 1p
.options method=trap

.control
set num_threads=1
run
meas tran net9_min min v(xff.net9) from=9n to=40n
let vds_xn5 = v(xff.net6) - v(xff.net9)
meas tran vds_max max vds_xn5 from=9n to=40n
let dfrbp_net9_min_v = net9_min
let dfrbp_xn5_vds_max_v = vds_max
echo "dfrbp_net9_min_v = $&dfrbp_net9_min_v"
echo "dfrbp_xn5_vds_max_v = $&dfrbp_xn5_vds_max_v"
.endc
.end
