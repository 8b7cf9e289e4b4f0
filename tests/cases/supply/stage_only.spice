* hand-built extraction of the power stage alone
.subckt power_stage VIN VOUT VSS G_IN G_TOP G_BOT G_GND
X0 VIN G_IN ct VIN sg13_lv_pmos w=10u l=0.13u
.ends
