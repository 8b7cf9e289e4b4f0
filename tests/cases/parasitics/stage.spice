* every switch in two fingers, two MIM units and two output capacitor devices
.subckt power_stage VIN VOUT VSS G_IN G_TOP G_BOT G_GND
X0 VIN__label4xt0 G_IN__label0xt0 ct__label7xt0 VIN__label4xt0 sg13_lv_pmos w=5u l=0.13u
X1 ct__label7xt0 G_IN__label0xt0 VIN__label4xt0 VIN__label4xt0 sg13_lv_pmos w=5u l=0.13u
Rw0 VIN VIN__label4xt0 0.2
X2 VOUT__label5xt0 G_TOP__label1xt0 ct__label7xt0 VSS__label6xt0 sg13_lv_nmos w=5u l=0.13u
X3 ct__label7xt0 G_TOP__label1xt0 VOUT__label5xt0 VSS__label6xt0 sg13_lv_nmos w=5u l=0.13u
Rw1 VOUT VOUT__label5xt0 0.3
X4 VOUT__label5xt1 G_BOT__label2xt0 cb__label8xt0 VOUT__label5xt1 sg13_lv_pmos w=5u l=0.13u
X5 cb__label8xt0 G_BOT__label2xt0 VOUT__label5xt1 VOUT__label5xt1 sg13_lv_pmos w=5u l=0.13u
Rw2 VOUT VOUT__label5xt1 0.4
X6 VSS__label6xt0 G_GND__label3xt0 cb__label8xt0 VSS__label6xt0 sg13_lv_nmos w=5u l=0.13u
X7 cb__label8xt0 G_GND__label3xt0 VSS__label6xt0 VSS__label6xt0 sg13_lv_nmos w=5u l=0.13u
Rw3 VSS VSS__label6xt0 0.5
X8 ct__label7xt0 cb__label8xt0 cap_cmim l=50u w=50u
X9 ct__label7xt0 cb__label8xt0 cap_cmim l=50u w=50u
X10 VSS__label6xt1 VOUT__label5xt2 VSS__label6xt1 VSS__label6xt0 sg13_lv_nmos w=10u l=4u
X11 VSS__label6xt1 VOUT__label5xt3 VSS__label6xt1 VSS__label6xt0 sg13_lv_nmos w=10u l=4u
Rw4 VOUT VOUT__label5xt2 1
Rw5 VOUT__label5xt2 VOUT__label5xt3 2
Rw6 VSS__label6xt0 VSS__label6xt1 0.1
Cw0 cb__label8xt0 VSS__label6xt1 3f
Cw1 cb__label8xt0 ct__label7xt0 50f
Cw2 ct__label7xt0 VOUT__label5xt3 1f
.ends power_stage
