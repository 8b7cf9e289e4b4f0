* a negative resistor
.subckt power_stage VIN VOUT VSS
Rw0 VSS VSS__label6xt0 -1m
.ends power_stage
