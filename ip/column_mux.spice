* Nagmira 2:1 column mux
.subckt column_mux BL0 BLB0 BL1 BLB1 SL SLB CSEL0 CSEL1 CSEL_N0 CSEL_N1 VDD VSS
XN0 BL0 CSEL0 SL VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes the write low, 2.4 times the access device
XP0 BL0 CSEL_N0 SL VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes the precharged high level
XNB0 BLB0 CSEL0 SLB VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XN0
XPB0 BLB0 CSEL_N0 SLB VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XP0
XN1 BL1 CSEL1 SL VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XN0
XP1 BL1 CSEL_N1 SL VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XP0
XNB1 BLB1 CSEL1 SLB VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XN0
XPB1 BLB1 CSEL_N1 SLB VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XP0
.ends
