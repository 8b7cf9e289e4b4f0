* power_stage
.subckt power_stage VIN VOUT VSS G_IN G_TOP G_BOT G_GND
XSW_IN CT G_IN VIN VIN sg13_lv_pmos w=${SW_IN_w}u l=${SW_IN_l}u ng=${SW_IN_ng}
XSW_TOP CT G_TOP VOUT VSS sg13_lv_nmos w=${SW_TOP_w}u l=${SW_TOP_l}u ng=${SW_TOP_ng}
XSW_BOT CB G_BOT VOUT VOUT sg13_lv_pmos w=${SW_BOT_w}u l=${SW_BOT_l}u ng=${SW_BOT_ng}
XSW_GND CB G_GND VSS VSS sg13_lv_nmos w=${SW_GND_w}u l=${SW_GND_l}u ng=${SW_GND_ng}

* flying capacitor, top plate on CT
${flying}

* output capacitor
XCOUT VSS VOUT VSS VSS sg13_lv_nmos w=${cout_w}u l=${cout_l}u ng=${cout_ng}
.ends
