* hand-built extraction of a phase driver with devices on VDD by drain, gate, source and bulk
.subckt phase_driver CLK EN VDD VSS VOUT G_IN G_TOP G_BOT G_GND
X0 VDD__label1 d1 in_0 VDD sg13_lv_pmos w=1u l=0.13u
X1 clkb CLK VDD__label2 VDD__label1 sg13_lv_pmos w=0.6u l=0.13u
X2 ne1_m EN x1 VDD sg13_lv_pmos w=0.6u l=0.13u
X3 botdb__a EN VSS VSS sg13_lv_nmos w=0.7u l=0.13u
X4 G_TOP__x1 topd cap_cmim w=10u l=10u
X6 enb VDD__label2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X5 G_GND__x gnd_1 VDD__label2 VDD
+ sg13_lv_pmos w=2.5u l=0.13u
R0 VDD__label1 VDD 1
R1 VDD__label2 VDD 2
C0 VDD__label1 clkb 1f
.ends
.subckt power_stage VIN VOUT VSS G_IN G_TOP G_BOT G_GND
X0 VIN G_IN ct VIN sg13_lv_pmos w=10u l=0.13u
.ends
