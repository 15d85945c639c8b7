* Nagmira StrongARM latch with SR output
.subckt latch INP INN SAE DOUT VDD VSS
XTAIL STAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clocked tail, as wide as the inputs for a fast start
XINP DRAINP INP STAIL VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input, L 0.3 and area 0.6 um2 for 8.8 mV pair sigma
XINN DRAINN INN STAIL VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input, L 0.3 and area 0.6 um2 for 8.8 mV pair sigma
XCROSSNP OUTA OUTB DRAINP VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cross-coupled NMOS, geometry of the inputs for 8.8 mV pair sigma, at 1/0.15 (29 mV) it added 2 mV at the preamp input
XCROSSNN OUTB OUTA DRAINN VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cross-coupled NMOS, same as XCROSSNP
XCROSSPP OUTA OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled PMOS, restores the high side
XCROSSPN OUTB OUTA VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled PMOS, restores the high side
XRESETA OUTA SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset, resets within a quarter cycle
XRESETB OUTB SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset
XRESETP DRAINP SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset of the internal node, removes memory of the last decision
XRESETN DRAINN SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset of the internal node
XSETP1 Q OUTA VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ NAND SR latch, OUTA low sets Q, L 0.25 because an off PMOS at L 0.15 leaks 37 nA at ff and 85 C, twice as wide to keep the edge
XSETP2 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND SR latch
XSETN1 SETMID OUTA VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND SR latch, series pair twice the minimum, OUTA's device at VSS so that OUTA's load does not depend on Q
XSETN2 Q QB SETMID VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND SR latch
XRSTP1 QB OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ NAND SR latch, OUTB low clears Q
XRSTP2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND SR latch
XRSTN1 RSTMID OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND SR latch, OUTB's device at VSS like XSETN1
XRSTN2 QB Q RSTMID VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND SR latch
XDRIVEP DOUT QB VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DOUT driver, a buf_4 input and about 20 fF of wire in 0.1 ns, L 0.25 for standby leakage
XDRIVEN DOUT QB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DOUT driver
XDUMMYP QDUMMY Q VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy driver, balances the load of Q against QB
XDUMMYN QDUMMY Q VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy driver
.ends latch
