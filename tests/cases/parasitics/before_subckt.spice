* a resistor ahead of the subcircuit
Rw0 VSS VSS__label6xt0 1.5k
.subckt power_stage VIN VOUT VSS
Rw1 VSS VSS__label6xt1 1.5k
.ends power_stage
