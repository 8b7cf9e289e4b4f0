* a resistor line cut short
.subckt power_stage VIN VOUT VSS
Rw0 VSS VSS__label6xt0 1.5k
Rw1 VSS
.ends power_stage
