* Nagmira write driver
.subckt write_driver SL SLB WDE DQ VDD VSS

* Invert the data
XIP DQ_N DQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two pull-down gates only, L 0.2 for standby leakage
XIN DQ_N DQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Pull SLB low for DQ = 1
XE1 SLB WDE NODE1 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of two matches one 1 um device, twice the mux NMOS
XD1 NODE1 DQ VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XE1

* Pull SL low for DQ = 0
XE0 SL WDE NODE0 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XE1
XD0 NODE0 DQ_N VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XE1
.ends
