* a resistor value that is not a number
.subckt power_stage VIN VOUT VSS
Rw0 VSS VSS__label6xt0 1.5x
.ends power_stage
