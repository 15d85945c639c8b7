* Nagmira bit slice
.subckt slice WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N CSEL0 CSEL1 CSEL_N0 CSEL_N1 WDE DQ SAE VBN TAIL_ON FAST FAST_N DOUT SL SLB VDD VSS

* Place column 0
XCOL0_R0 BL0 BLB0 WL0 VDD VSS bitcell
XCOL0_R1 BL0 BLB0 WL1 VDD VSS bitcell
XCOL0_R2 BL0 BLB0 WL2 VDD VSS bitcell
XCOL0_R3 BL0 BLB0 WL3 VDD VSS bitcell
XCOL0_R4 BL0 BLB0 WL4 VDD VSS bitcell
XCOL0_R5 BL0 BLB0 WL5 VDD VSS bitcell
XCOL0_R6 BL0 BLB0 WL6 VDD VSS bitcell
XCOL0_R7 BL0 BLB0 WL7 VDD VSS bitcell
XCOL0_R8 BL0 BLB0 WL8 VDD VSS bitcell
XCOL0_R9 BL0 BLB0 WL9 VDD VSS bitcell
XCOL0_R10 BL0 BLB0 WL10 VDD VSS bitcell
XCOL0_R11 BL0 BLB0 WL11 VDD VSS bitcell
XCOL0_R12 BL0 BLB0 WL12 VDD VSS bitcell
XCOL0_R13 BL0 BLB0 WL13 VDD VSS bitcell
XCOL0_R14 BL0 BLB0 WL14 VDD VSS bitcell
XCOL0_R15 BL0 BLB0 WL15 VDD VSS bitcell
XPRE0 BL0 BLB0 PRE_N VDD VSS precharge

* Place column 1
XCOL1_R0 BL1 BLB1 WL0 VDD VSS bitcell
XCOL1_R1 BL1 BLB1 WL1 VDD VSS bitcell
XCOL1_R2 BL1 BLB1 WL2 VDD VSS bitcell
XCOL1_R3 BL1 BLB1 WL3 VDD VSS bitcell
XCOL1_R4 BL1 BLB1 WL4 VDD VSS bitcell
XCOL1_R5 BL1 BLB1 WL5 VDD VSS bitcell
XCOL1_R6 BL1 BLB1 WL6 VDD VSS bitcell
XCOL1_R7 BL1 BLB1 WL7 VDD VSS bitcell
XCOL1_R8 BL1 BLB1 WL8 VDD VSS bitcell
XCOL1_R9 BL1 BLB1 WL9 VDD VSS bitcell
XCOL1_R10 BL1 BLB1 WL10 VDD VSS bitcell
XCOL1_R11 BL1 BLB1 WL11 VDD VSS bitcell
XCOL1_R12 BL1 BLB1 WL12 VDD VSS bitcell
XCOL1_R13 BL1 BLB1 WL13 VDD VSS bitcell
XCOL1_R14 BL1 BLB1 WL14 VDD VSS bitcell
XCOL1_R15 BL1 BLB1 WL15 VDD VSS bitcell
XPRE1 BL1 BLB1 PRE_N VDD VSS precharge

* Select, sense and write
XMUX BL0 BLB0 BL1 BLB1 SL SLB CSEL0 CSEL1 CSEL_N0 CSEL_N1 VDD VSS column_mux
XSENSE SL SLB PRE_N SAE VBN TAIL_ON FAST FAST_N DOUT VDD VSS sense_amp
XWRITE SL SLB WDE DQ VDD VSS write_driver

.ends
