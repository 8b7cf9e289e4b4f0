* a subcircuit without .ends
.subckt power_stage VIN VOUT VSS
Rw0 VSS VSS__label6xt0 1.5k
