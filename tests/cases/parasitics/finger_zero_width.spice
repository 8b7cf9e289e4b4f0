* SW_GND with a finger of zero width
.subckt power_stage VIN VOUT VSS G_BOT G_GND
Rw0 VSS VSS__label6xn1 0.3
Rw1 VSS__label6xn1 VSS__label6xt1 0.2
X0 cb__label8xt0 G_GND__label3xt0 VSS__label6xt1 VSS__label6xt2 sg13_lv_nmos w=5u l=0.13u
X1 VSS__label6xt1 G_GND__label3xt0 cb__label8xt1 VSS__label6xt2 sg13_lv_nmos w=0 l=0.13u
Rw2 cb__label8xt0 cb__label8xn5 0.4
Rw3 cb__label8xt1 cb__label8xn5 0.6
Rw4 cb__label8xn5 cb__label8xt20 1
Rw5 cb__label8xn5 cb__label8xt21 3
X2 ct__label7xt0 cb__label8xt20 cap_cmim l=10u w=10u
X3 ct__label7xt1 cb__label8xt21 cap_cmim l=10u w=10u
X4 VOUT__label5xt0 G_BOT__label2xt0 cb__label8xt0 VOUT__label5xt1 sg13_lv_pmos w=5u l=0.13u
Rw6 VOUT VOUT__label5xt0 0.1
X5 VSS__label6xt3 VOUT__label5xt2 VSS__label6xt3 VSS__label6xt2 sg13_lv_nmos w=10u l=4u
Rw7 VSS__label6xn1 VSS__label6xt3 0.7
.ends power_stage
