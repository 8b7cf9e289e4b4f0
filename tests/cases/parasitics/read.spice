* power_stage, written by hand for the reader
.subckt power_stage VIN VOUT VSS
+ G_GND
Rw0 VSS VSS__label6xt0 1.5k
Rw1 VSS__label6xt0 VSS__label6xt1 1u
Cw0 cb__label8xt0 VSS 2f
X0 ct__label7xt0 cb__label8xt0 cap_cmim
+ l=20u w=10u
X1 cb__label8xt0 G_GND__label3xt0 VSS__label6xt0 VSS sg13_lv_nmos w=5u l=0.13u
X2 VOUT__label5xt0 VIN VOUT VIN sg13_lv_pmos ad=1.2p w=2.5u l=0.13u
.ends power_stage
