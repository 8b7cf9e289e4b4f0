* rout bench: the phase driver on the power stage at 12.5, 50 and 100 MHz and 1 mA

* SUPPLY, CLOCK AND LOAD
* The clock is low at the start, so each run starts in phase 2 with the boosted nodes at their
* phase 2 levels for a swing of 0.91. VOUT starts at the sizing tool's Rout at tt for the run's
* clock (160.6, 49.4 and 36.8 Ohm), scaled by (1.2 V / vdd) cubed, which follows the tool at
* ss_hot and ff_cold within 10 %. Each run is long against the output's time constant, and the
* post script prints the drift over the last period to show what is left.
.param fs=50e6 edge=30p rstart=49.4 swing0={0.91*vdd}
.param vout0={0.5*vdd - 1m*rstart*(1.2/vdd)**3}
Vvdd vdd 0 {vdd}
Ven en 0 {vdd}
Vclk clk 0 pulse(0 {vdd} {0.25/fs} {edge} {edge} {0.5/fs-edge} {1/fs})
Xd clk en vdd 0 vout g_in g_top g_bot g_gnd phase_driver
Xs vdd vout 0 g_in g_top g_bot g_gnd power_stage
Iload vout 0 1m

.ic v(vout)={vout0} v(g_top)={vout0+swing0} v(xd.g_topb)={vout0}
.ic v(g_bot)={vout0} v(xd.g_botb)={vout0-swing0}
.option klu

* ANALYSIS
* Five periods at 12.5 and 50 MHz and ten at 100 MHz.
.control
set numdgt=15
alterparam fs=12.5e6
alterparam rstart=160.6
reset
tran 200p 400n
wrdata rout_low.txt v(clk) v(vdd) v(vout) v(g_in) v(g_top) v(g_bot) v(g_gnd)
alterparam fs=50e6
alterparam rstart=49.4
reset
tran 100p 100n
wrdata rout_mid.txt v(clk) v(vdd) v(vout) v(g_in) v(g_top) v(g_bot) v(g_gnd)
alterparam fs=100e6
alterparam rstart=36.8
reset
tran 100p 100n
wrdata rout_high.txt v(clk) v(vdd) v(vout) v(g_in) v(g_top) v(g_bot) v(g_gnd)
.endc

.end
