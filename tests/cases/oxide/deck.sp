* hand-built deck that instantiates both cells
Vvdd vdd 0 1.2
Xd clk en vdd 0 vout g_in g_top g_bot g_gnd phase_driver
Xs vdd vout 0 g_in g_top g_bot g_gnd power_stage
.subckt load a
Xl a 0 spare_cell
.ends
.end
