* Nagmira bitline precharge and equalizer
.subckt precharge BL BLB PRE_N VDD VSS
XPBL BL PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 55 fF from 0 V to within 10 mV of VDD in 3 ns at ss
XPBLB BLB PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XPBL
XEQ BL PRE_N BLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only removes the residual split
.ends
