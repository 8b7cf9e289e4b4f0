* enoff bench: EN and the clock stop under load in each phase, VOUT runs down, then both start again

* SUPPLY, CLOCK AND LOAD
* The load is a resistor that draws 1 mA at the steady output, 0.466 of the supply at ff_cold, so
* that VOUT falls to zero once the clock stops. The run starts in phase 2 near its steady state.
* EN falls and the clock stops in the middle of phase 1 (toff 70 ns, the clock held high) or of
* phase 2 (80 ns, the fall at 75 ns taken and the clock held low). Both start again at 1.3 us,
* when VOUT is long below 50 mV. The clock is the sum of a PWL that stops and a pulse that starts
* at ton, so that no breakpoint of a free-running source cuts the steps while it is held. CLK and
* EN reach the driver through stand-ins of the ring's buffer and of an EN driver.
.param fs=50e6 edge=30p toff=70n held={vdd} ton=1.3u
.param vout0={0.466*vdd} swing0={0.917*vdd} rload={0.466*vdd/1m}
Vvdd vdd 0 {vdd}
Venable enable 0 pwl(0 {vdd} {toff} {vdd} {toff+50p} 0 {ton} 0 {ton+50p} {vdd})
Vstop clock restart pwl(0 0 5n 0 {5n+edge} {vdd} 15n {vdd} {15n+edge} 0 25n 0 {25n+edge} {vdd} 35n {vdd}
+ {35n+edge} 0 45n 0 {45n+edge} {vdd} 55n {vdd} {55n+edge} 0 65n 0 {65n+edge} {vdd} 75n {vdd} {75n+edge} {held})
Vstart restart 0 pulse(0 {vdd-2*held} {ton} {edge} {edge} {0.5/fs-edge} {1/fs})
Xenable enable en vdd enable_buffer
Xclock clock clk vdd clock_buffer
.include $ROOT/benches/drivers.sp
Xd clk en vdd 0 vout g_in g_top g_bot g_gnd phase_driver
Xs vdd vout 0 g_in g_top g_bot g_gnd power_stage
Rload vout 0 {rload}

.ic v(vout)={vout0} v(g_top)={vout0+swing0} v(xd.g_topb)={vout0}
.ic v(g_bot)={vout0} v(xd.g_botb)={vout0-swing0}

* ANALYSIS
* The truncation error holds the edges, as in the gap bench, so the step may grow to 2 ns while
* VOUT runs down and nothing switches. Every node is written, because the post script takes the
* oxide of every device of both cells.
.option klu trtol=1 reltol=2e-4

.control
alterparam toff=70n
alterparam held={vdd}
reset
tran 100p 1.45u 0 2n
write enoff_1.raw
alterparam toff=80n
alterparam held=0
reset
tran 100p 1.45u 0 2n
write enoff_2.raw
.endc

.end
