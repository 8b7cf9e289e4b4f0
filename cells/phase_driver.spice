* phase_driver
.subckt phase_driver CLK EN VDD VSS VOUT G_IN G_TOP G_BOT G_GND

* non-overlap logic, delays and chains
${gates}

* coupling capacitors, clamp pairs and the switches that rest the boosted gates at VOUT
${boost}
.ends
