* Nagmira write driver
.subckt write_driver SL SLB WDE DQ VDD VSS

* Invert the data
XIP DQ_N DQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one pull-down gate only, L 0.2 for standby leakage
XIN DQ_N DQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Pull SLB low for DQ = 1
XE1 SLB WDE NODE1 VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stack of two acts as one 2 um device, holds SL under 20 mV while the cell flips at fs
XD1 NODE1 DQ VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XE1

* Pull SL low for DQ = 0
XE0 SL WDE NODE0 VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XE1
XD0 NODE0 DQ_N VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XE1
.ends
