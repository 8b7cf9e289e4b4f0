* a resistor of zero
.subckt power_stage VIN VOUT VSS
Rw0 VSS VSS__label6xt0 0
.ends power_stage
