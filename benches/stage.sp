* SUPPLY AND LOAD
Vvin vin 0 {vdd}
Iload vout 0 {load}

* GATE DRIVE
* Each phase leaves its off level for half a period less the gap, edges included, and both phases
* rest fully off for the gap in between. Phase 1 is on at time zero, so that the operating point
* holds the flying capacitor across VIN and VOUT rather than leaving it floating.
.param period={1/fs} conduct={period/2-gap}
Vg_in g_in 0 pulse(0 {vdd} {conduct-2*edge} {edge} {edge} {period/2+gap} {period})
Vg_bot g_bot vout pulse({-k_bot*vdd} 0 {conduct-2*edge} {edge} {edge} {period/2+gap} {period})
Vg_top g_top vout pulse(0 {k_top*vdd} {period/2-edge} {edge} {edge} {conduct-2*edge} {period})
Vg_gnd g_gnd 0 pulse(0 {vdd} {period/2-edge} {edge} {edge} {conduct-2*edge} {period})

* DEVICE UNDER TEST
Xdut vin vout 0 g_in g_top g_bot g_gnd power_stage

* ANALYSIS
* The start value is set without uic, because only the operating point brings the other pieces
* of the extracted VOUT net to it.
.ic v(vout)={vout0}

* The edges set breakpoints, so the steps there are short whatever the print step. On the extracted
* stage a print step of 500 ps moved the average output by 22 uV and the ripple by under 10 uV
* against 50 ps, at a third of the run time. At 1 ns the average moved by 80 uV.
.tran 500p {periods*period}

.control
* Steps at the edges come down to a few fs, which the default nine digits would write as equal times.
set numdgt=12
run
wrdata vout.txt v(vout)
.endc

.end
