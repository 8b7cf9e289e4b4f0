GRID = 0.005

# NWELL
NW_B1 = 1.8     # PWell width between NWells of different nets
NW_C = 0.31     # NWell enclosure of P+Activ
NW_D = 0.31     # NWell space to external N+Activ
NW_E = 0.24     # NWell enclosure of an NWell tie
NW_F = 0.24     # NWell space to a substrate tie

# ACTIV
ACT_A = 0.15    # width
ACT_B = 0.21    # space
ACT_C = 0.23    # drain and source extension past the gate

# GATPOLY
GAT_A = 0.13    # width, the shortest 1.2 V channel
GAT_B = 0.18    # space
GAT_C = 0.18    # end cap past Activ
GAT_D = 0.07    # space to Activ

# PSD
PSD_A = 0.31    # width
PSD_C = 0.18    # enclosure of P+Activ in NWell
PSD_C1 = 0.03   # enclosure of P+Activ in PWell
PSD_D = 0.18    # space to N+Activ in PWell
PSD_D1 = 0.03   # space to N+Activ in NWell
PSD_I = 0.30    # enclosure of a PFET gate
PSD_J = 0.30    # space to an NFET gate

# CONT
CNT_A = 0.16    # width
CNT_B = 0.18    # space
CNT_B1 = 0.20   # space inside an array of more than 4 by 4
CNT_C = 0.07    # Activ enclosure
CNT_D = 0.07    # GatPoly enclosure
CNT_E = 0.14    # space of a contact on GatPoly to Activ
CNT_F = 0.11    # space of a contact on Activ to GatPoly

# METAL1
M1_A = 0.16     # width
M1_B = 0.18     # space
M1_C1 = 0.05    # end-cap enclosure of Cont
M1_E = 0.22     # space beside a line wider than 0.3
M1_F = 0.60     # space beside a line wider than 10

# METAL2 TO METAL5
MN_A = 0.20     # width
MN_B = 0.21     # space
MN_E = 0.24     # space beside a line wider than 0.39
MN_F = 0.60     # space beside a line wider than 10

# VIA1 TO VIA4
V1_A = 0.19     # Via1 width
V1_B = 0.22     # Via1 space
V1_B1 = 0.29    # Via1 space inside an array of more than 3 by 3
V1_C = 0.01     # Metal1 enclosure of Via1
V1_C1 = 0.05    # Metal1 end-cap enclosure of Via1
VN_A = 0.19     # Via2 to Via4 width
VN_B = 0.22     # space
VN_B1 = 0.29    # space inside an array of more than 3 by 3
VN_C = 0.005    # metal enclosure
VN_C1 = 0.05    # metal end-cap enclosure

# TOPVIA1 AND TOPMETAL1
TV1_A = 0.42    # width
TV1_B = 0.42    # space
TV1_C = 0.10    # Metal5 enclosure
TV1_D = 0.42    # TopMetal1 enclosure
TM1_A = 1.64    # TopMetal1 width
TM1_B = 1.64    # TopMetal1 space

# MIM
MIM_A = 1.14    # width
MIM_B = 0.60    # space
MIM_C = 0.60    # Metal5 enclosure
MIM_D = 0.36    # MIM enclosure of Vmim
MIM_E = 0.60    # TopMetal1 space to MIM
MIM_G = 5625.0  # largest area of one MIM device

# LATCH-UP
LU_B = 20.0     # N+Activ in PWell to the nearest substrate tie

# METAL SLITS
SLT_C = 30.0    # widest metal without slits, MIM excepted
