* Nagmira tail bias
.subckt bias TAIL_ON VBN VDD VSS
XINVP ENABLE_N TAIL_ON VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ inverter for the reference switch, twice the NMOS for equal edges
XINVN ENABLE_N TAIL_ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter for the reference switch, minimum
XSWP RTOP ENABLE_N VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reference switch, about 1 kohm against 101 kohm of poly, L 0.25 so that it leaks pA, not 94 nA, in standby at ff
XR0 RTOP R1 VSS sky130_fd_pr__res_high_po_0p35 l=19.425 $ reference segment, same poly segment as the preamp loads so that V_R is a ratio
XR1 R1 R2 VSS sky130_fd_pr__res_high_po_0p35 l=19.425 $ reference segment, five in series give 10 uA at tt
XR2 R2 R3 VSS sky130_fd_pr__res_high_po_0p35 l=19.425 $ reference segment
XR3 R3 R4 VSS sky130_fd_pr__res_high_po_0p35 l=19.425 $ reference segment
XR4 R4 VBN VSS sky130_fd_pr__res_high_po_0p35 l=19.425 $ reference segment
XSWN VBN TAIL_ON DIODE VSS sky130_fd_pr__nfet_01v8 w=1.310 l=0.150 ad=0.3799 as=0.3799 pd=3.200 ps=3.200 $ series switch, identical to the tail legs' switches for an exact copy ratio
XDIODE DIODE VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.255 l=1.000 ad=0.6539 as=0.6539 pd=5.090 ps=5.090 $ reference diode, gm/ID 10 at 10 uA, identical to the tail legs
XHOLD VBN ENABLE_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds VBN at VSS in standby so that the legs stay off, minimum
.ends bias
