* coupling capacitors of both plates
.subckt power_stage VIN VOUT VSS
Cw0 cb__label8xt0 VSS 10f
Cw1 cb__label8xt1 VOUT__label5xt0 5f
Cw2 VSS__label6xt4 cb__label8xt0 1f
Cw3 cb__label8xt0 ct__label7xt0 100f
Cw4 ct__label7xt0 VIN__label4xt0 2f
Cw5 cb__label8xt0 cb__label8xt1 7f
.ends power_stage
