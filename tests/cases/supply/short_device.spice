* hand-built extraction of a phase driver with a MOS device of three nets
.subckt phase_driver CLK EN VDD VSS VOUT G_IN G_TOP G_BOT G_GND
X0 VDD__label1 d1 in_0 VDD sg13_lv_pmos w=1u l=0.13u
X1 clkb CLK VDD sg13_lv_pmos w=0.6u l=0.13u
.ends
