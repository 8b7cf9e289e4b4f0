* rout bench: the phase driver on the power stage at 12.5, 50 and 100 MHz and 1 mA

* SUPPLY, CLOCK AND LOAD
* The clock is low at the start, so each run starts in phase 2 with the boosted nodes at their
* phase 2 levels for a swing of 0.91. VOUT starts at the sizing tool's Rout at tt for the run's
* clock (134.6, 47.3 and 39.6 Ohm), scaled by (1.2 V / vdd) cubed and by start, and the flying
* capacitor starts at the operating point of phase 2. The output settles by a factor of about 0.55,
* 0.63 and 0.78 a period at 12.5, 50 and 100 MHz (ss_hot), so each run is long enough that a start
* 20 % off reads within 0.1 % of Rout, and the post script prints the drift of its last period.
* CLK reaches the driver through a stand-in of the ring's buffer, as in the gap bench. VIN of the
* power stage and the stand-in have sources of their own, so that the efficiency of the driver
* and the stage can be read from the settled runs.
.param fs=50e6 edge=30p rstart=47.3 swing0={0.91*vdd}
.param start=1 share={start}
.param vout0={0.5*vdd - 1m*rstart*share*(1.2/vdd)**3}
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

.ic v(vout)={vout0} v(g_top)={vout0+swing0} v(xd.g_topb)={vout0}
.ic v(g_bot)={vout0} v(xd.g_botb)={vout0-swing0}

* ANALYSIS
* The truncation error holds the edges, as in the gap bench. Twelve periods at 12.5 MHz, fourteen
* at 50 MHz and 24 at 100 MHz.
.option klu trtol=1 reltol=2e-4

.control
set numdgt=15
alterparam fs=12.5e6
alterparam rstart=134.6
reset
tran 100p 960n 0 400p
wrdata rout_low.txt v(clk) v(vin) v(vout) v(g_in) v(g_top) v(g_bot) v(g_gnd) v(vdd) i(vvdd) i(vvin)
alterparam fs=50e6
alterparam rstart=47.3
reset
tran 100p 280n 0 200p
wrdata rout_mid.txt v(clk) v(vin) v(vout) v(g_in) v(g_top) v(g_bot) v(g_gnd) v(vdd) i(vvdd) i(vvin)
alterparam fs=100e6
alterparam rstart=39.6
reset
tran 100p 240n 0 200p
wrdata rout_high.txt v(clk) v(vin) v(vout) v(g_in) v(g_top) v(g_bot) v(g_gnd) v(vdd) i(vvdd) i(vvin)
.endc

.end
