* hand-built extraction of two cells for the oxide measurement
.subckt phase_driver CLK EN VDD VSS VOUT G_IN G_TOP G_BOT G_GND
X0 clkb__a_1t0 CLK VSS__label1 VSS sg13_lv_nmos w=0.3u l=0.13u
X1 G_TOP__x1 restn VOUT VSS sg13_lv_nmos w=1u l=0.13u
X2 VDD d1__a in_0 VDD sg13_lv_pmos w=1u l=0.13u
X3 spare CLK VSS VSS sg13_lv_nmos w=1u l=0.13u
X4 G_TOP__x1 topd cap_cmim w=10u l=10u
R0 VSS__label1 VSS 1
R1 G_TOP__x1 G_TOP 2
.ends
.subckt power_stage VIN VOUT VSS G_IN G_TOP G_BOT G_GND
X0 ct__1 G_TOP VOUT VSS sg13_lv_nmos w=10u l=0.13u
X1 VSS G_GND__2 cb VSS sg13_lv_nmos w=10u l=0.13u
X2 VSS VOUT VSS VSS sg13_lv_nmos w=10u l=0.13u
R0 G_GND__2 G_GND 1
.ends
