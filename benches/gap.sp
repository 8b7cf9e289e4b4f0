* gap bench: the phase driver on all four gates of the power stage at 50 MHz and 1 mA

* SUPPLY, CLOCK AND LOAD
* The clock is low at the start, so the run starts in phase 2, with VOUT at 0.458 of the supply
* and the boosted nodes at their phase 2 levels for a swing of 0.9. Each boosted node starts
* 300 mV off, G_TOP and its complement above and G_BOT and its complement below, the sense in
* which a weak clamp pair latches. The gap, the swings and the off levels are read over the last
* of three periods, after two periods in which the clamps must have restored the off levels.
* CLK reaches the driver through a stand-in of the ring's buffer.
* VIN of the power stage and the clock stand-in have sources of their own, so that Vvdd carries
* the phase driver's current alone.
.param fs=50e6 edge=30p vout0={0.458*vdd} swing0={0.9*vdd} offset=0.3
Vvdd vdd 0 {vdd}
Vvin vin 0 {vdd}
Vring ring 0 {vdd}
Ven en 0 {vdd}
Vclk clock 0 pulse(0 {vdd} {0.25/fs} {edge} {edge} {0.5/fs-edge} {1/fs})
Xclock clock clk ring clock_buffer
.include $ROOT/benches/drivers.sp
Xd clk en vdd 0 vout g_in g_top g_bot g_gnd phase_driver
Xs vin vout 0 g_in g_top g_bot g_gnd power_stage
Iload vout 0 1m

.ic v(vout)={vout0} v(g_top)={vout0+swing0+offset} v(xd.g_topb)={vout0+offset}
.ic v(g_bot)={vout0-offset} v(xd.g_botb)={vout0-swing0-offset}

* ANALYSIS
* The edges are held by the truncation error, not by the step: with trtol=1 and reltol=2e-4 the
* gap moved by under 0.4 ps when the maximum step was halved, where a plain 100 ps step read it
* 23 ps short at ff_cold. Every node is written as well, because the post script takes the oxide
* of every device of both cells.
.option klu trtol=1 reltol=2e-4

.control
set numdgt=15
tran 100p 60n 0 200p
wrdata gap.txt v(clk) v(vin) v(vout) v(g_in) v(g_top) v(g_bot) v(g_gnd) v(xd.g_topb) v(xd.g_botb) v(vdd) i(vvdd) i(vvin)
write gap.raw
.endc

.end
