* hand-built extraction of a phase driver with no device on VDD
.subckt phase_driver CLK EN VDD VSS VOUT G_IN G_TOP G_BOT G_GND
X0 botdb__a EN VSS VSS sg13_lv_nmos w=0.7u l=0.13u
X1 g_topb restn VOUT VOUT sg13_lv_pmos w=0.5u l=0.13u
C0 VDD VSS 1f
.ends
