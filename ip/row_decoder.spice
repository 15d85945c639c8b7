* Nagmira row decoder
.subckt row_decoder A0 A1 A2 A3 WLE WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* Invert the address
XPA0 A0_N A0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two NAND2 inputs, L 0.2 for standby leakage
XNA0 A0_N A0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XPA1 A1_N A1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two NAND2 inputs, L 0.2 for standby leakage
XNA1 A1_N A1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XPA2 A2_N A2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two NAND2 inputs, L 0.2 for standby leakage
XNA2 A2_N A2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XPA3 A3_N A3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two NAND2 inputs, L 0.2 for standby leakage
XNA3 A3_N A3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Predecode A1 A0 into LOW0 to LOW3
XP1_LOW0 LOW0_N A0_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal edges with the stacked pull-down, L 0.2 for standby leakage
XP2_LOW0 LOW0_N A1_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as the other pull-up
XN1_LOW0 LOW0_N A0_N LOW0_S VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, twice the inverter NMOS
XN2_LOW0 LOW0_S A1_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as the other stacked NMOS
XPI_LOW0 LOW0 LOW0_N VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives four NAND3 inputs and the predecode wire, L 0.2 for standby leakage
XNI_LOW0 LOW0 LOW0_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives four NAND3 inputs and the predecode wire
XP1_LOW1 LOW1_N A0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal edges with the stacked pull-down, L 0.2 for standby leakage
XP2_LOW1 LOW1_N A1_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as the other pull-up
XN1_LOW1 LOW1_N A0 LOW1_S VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, twice the inverter NMOS
XN2_LOW1 LOW1_S A1_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as the other stacked NMOS
XPI_LOW1 LOW1 LOW1_N VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives four NAND3 inputs and the predecode wire, L 0.2 for standby leakage
XNI_LOW1 LOW1 LOW1_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives four NAND3 inputs and the predecode wire
XP1_LOW2 LOW2_N A0_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal edges with the stacked pull-down, L 0.2 for standby leakage
XP2_LOW2 LOW2_N A1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as the other pull-up
XN1_LOW2 LOW2_N A0_N LOW2_S VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, twice the inverter NMOS
XN2_LOW2 LOW2_S A1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as the other stacked NMOS
XPI_LOW2 LOW2 LOW2_N VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives four NAND3 inputs and the predecode wire, L 0.2 for standby leakage
XNI_LOW2 LOW2 LOW2_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives four NAND3 inputs and the predecode wire
XP1_LOW3 LOW3_N A0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal edges with the stacked pull-down, L 0.2 for standby leakage
XP2_LOW3 LOW3_N A1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as the other pull-up
XN1_LOW3 LOW3_N A0 LOW3_S VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, twice the inverter NMOS
XN2_LOW3 LOW3_S A1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as the other stacked NMOS
XPI_LOW3 LOW3 LOW3_N VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives four NAND3 inputs and the predecode wire, L 0.2 for standby leakage
XNI_LOW3 LOW3 LOW3_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives four NAND3 inputs and the predecode wire

* Predecode A3 A2 into HIGH0 to HIGH3
XP1_HIGH0 HIGH0_N A2_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal edges with the stacked pull-down, L 0.2 for standby leakage
XP2_HIGH0 HIGH0_N A3_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as the other pull-up
XN1_HIGH0 HIGH0_N A2_N HIGH0_S VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, twice the inverter NMOS
XN2_HIGH0 HIGH0_S A3_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as the other stacked NMOS
XPI_HIGH0 HIGH0 HIGH0_N VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives four NAND3 inputs and the predecode wire, L 0.2 for standby leakage
XNI_HIGH0 HIGH0 HIGH0_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives four NAND3 inputs and the predecode wire
XP1_HIGH1 HIGH1_N A2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal edges with the stacked pull-down, L 0.2 for standby leakage
XP2_HIGH1 HIGH1_N A3_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as the other pull-up
XN1_HIGH1 HIGH1_N A2 HIGH1_S VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, twice the inverter NMOS
XN2_HIGH1 HIGH1_S A3_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as the other stacked NMOS
XPI_HIGH1 HIGH1 HIGH1_N VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives four NAND3 inputs and the predecode wire, L 0.2 for standby leakage
XNI_HIGH1 HIGH1 HIGH1_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives four NAND3 inputs and the predecode wire
XP1_HIGH2 HIGH2_N A2_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal edges with the stacked pull-down, L 0.2 for standby leakage
XP2_HIGH2 HIGH2_N A3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as the other pull-up
XN1_HIGH2 HIGH2_N A2_N HIGH2_S VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, twice the inverter NMOS
XN2_HIGH2 HIGH2_S A3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as the other stacked NMOS
XPI_HIGH2 HIGH2 HIGH2_N VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives four NAND3 inputs and the predecode wire, L 0.2 for standby leakage
XNI_HIGH2 HIGH2 HIGH2_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives four NAND3 inputs and the predecode wire
XP1_HIGH3 HIGH3_N A2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal edges with the stacked pull-down, L 0.2 for standby leakage
XP2_HIGH3 HIGH3_N A3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as the other pull-up
XN1_HIGH3 HIGH3_N A2 HIGH3_S VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, twice the inverter NMOS
XN2_HIGH3 HIGH3_S A3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as the other stacked NMOS
XPI_HIGH3 HIGH3 HIGH3_N VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives four NAND3 inputs and the predecode wire, L 0.2 for standby leakage
XNI_HIGH3 HIGH3 HIGH3_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives four NAND3 inputs and the predecode wire

* Estimate the predecode wires, 16 rows tall
CWIRE_LOW0 LOW0 VSS 8f $ wire estimate
CWIRE_LOW1 LOW1 VSS 8f $ wire estimate
CWIRE_LOW2 LOW2 VSS 8f $ wire estimate
CWIRE_LOW3 LOW3 VSS 8f $ wire estimate
CWIRE_HIGH0 HIGH0 VSS 8f $ wire estimate
CWIRE_HIGH1 HIGH1 VSS 8f $ wire estimate
CWIRE_HIGH2 HIGH2 VSS 8f $ wire estimate
CWIRE_HIGH3 HIGH3 VSS 8f $ wire estimate

* Decode row 0 and drive its wordline
XPW0 WL0_N WLE VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the driver input up in 0.1 ns, L 0.2 for standby leakage
XPL0 WL0_N LOW0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XPW
XPH0 WL0_N HIGH0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XPW
XNW0 WL0_N WLE WL0_S1 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three, WLE nearest the output for the fastest edge
XNL0 WL0_S1 LOW0 WL0_S2 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XNW
XNH0 WL0_S2 HIGH0 VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XNW
XPD0 WL0 WL0_N VDD VDD sky130_fd_pr__pfet_01v8 w=14.0 l=0.2 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 0.15 pF of wordline in well under 0.5 ns, L 0.2 leaks 0.13 nA/um at ff, 85 C where L 0.15 leaks 52
XND0 WL0 WL0_N VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.15 pF of wordline in well under 0.5 ns

* Decode row 1 and drive its wordline
XPW1 WL1_N WLE VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the driver input up in 0.1 ns, L 0.2 for standby leakage
XPL1 WL1_N LOW1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XPW
XPH1 WL1_N HIGH0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XPW
XNW1 WL1_N WLE WL1_S1 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three, WLE nearest the output for the fastest edge
XNL1 WL1_S1 LOW1 WL1_S2 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XNW
XNH1 WL1_S2 HIGH0 VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XNW
XPD1 WL1 WL1_N VDD VDD sky130_fd_pr__pfet_01v8 w=14.0 l=0.2 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 0.15 pF of wordline in well under 0.5 ns, L 0.2 leaks 0.13 nA/um at ff, 85 C where L 0.15 leaks 52
XND1 WL1 WL1_N VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.15 pF of wordline in well under 0.5 ns

* Decode row 2 and drive its wordline
XPW2 WL2_N WLE VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the driver input up in 0.1 ns, L 0.2 for standby leakage
XPL2 WL2_N LOW2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XPW
XPH2 WL2_N HIGH0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XPW
XNW2 WL2_N WLE WL2_S1 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three, WLE nearest the output for the fastest edge
XNL2 WL2_S1 LOW2 WL2_S2 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XNW
XNH2 WL2_S2 HIGH0 VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XNW
XPD2 WL2 WL2_N VDD VDD sky130_fd_pr__pfet_01v8 w=14.0 l=0.2 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 0.15 pF of wordline in well under 0.5 ns, L 0.2 leaks 0.13 nA/um at ff, 85 C where L 0.15 leaks 52
XND2 WL2 WL2_N VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.15 pF of wordline in well under 0.5 ns

* Decode row 3 and drive its wordline
XPW3 WL3_N WLE VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the driver input up in 0.1 ns, L 0.2 for standby leakage
XPL3 WL3_N LOW3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XPW
XPH3 WL3_N HIGH0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XPW
XNW3 WL3_N WLE WL3_S1 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three, WLE nearest the output for the fastest edge
XNL3 WL3_S1 LOW3 WL3_S2 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XNW
XNH3 WL3_S2 HIGH0 VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XNW
XPD3 WL3 WL3_N VDD VDD sky130_fd_pr__pfet_01v8 w=14.0 l=0.2 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 0.15 pF of wordline in well under 0.5 ns, L 0.2 leaks 0.13 nA/um at ff, 85 C where L 0.15 leaks 52
XND3 WL3 WL3_N VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.15 pF of wordline in well under 0.5 ns

* Decode row 4 and drive its wordline
XPW4 WL4_N WLE VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the driver input up in 0.1 ns, L 0.2 for standby leakage
XPL4 WL4_N LOW0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XPW
XPH4 WL4_N HIGH1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XPW
XNW4 WL4_N WLE WL4_S1 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three, WLE nearest the output for the fastest edge
XNL4 WL4_S1 LOW0 WL4_S2 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XNW
XNH4 WL4_S2 HIGH1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XNW
XPD4 WL4 WL4_N VDD VDD sky130_fd_pr__pfet_01v8 w=14.0 l=0.2 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 0.15 pF of wordline in well under 0.5 ns, L 0.2 leaks 0.13 nA/um at ff, 85 C where L 0.15 leaks 52
XND4 WL4 WL4_N VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.15 pF of wordline in well under 0.5 ns

* Decode row 5 and drive its wordline
XPW5 WL5_N WLE VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the driver input up in 0.1 ns, L 0.2 for standby leakage
XPL5 WL5_N LOW1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XPW
XPH5 WL5_N HIGH1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XPW
XNW5 WL5_N WLE WL5_S1 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three, WLE nearest the output for the fastest edge
XNL5 WL5_S1 LOW1 WL5_S2 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XNW
XNH5 WL5_S2 HIGH1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XNW
XPD5 WL5 WL5_N VDD VDD sky130_fd_pr__pfet_01v8 w=14.0 l=0.2 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 0.15 pF of wordline in well under 0.5 ns, L 0.2 leaks 0.13 nA/um at ff, 85 C where L 0.15 leaks 52
XND5 WL5 WL5_N VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.15 pF of wordline in well under 0.5 ns

* Decode row 6 and drive its wordline
XPW6 WL6_N WLE VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the driver input up in 0.1 ns, L 0.2 for standby leakage
XPL6 WL6_N LOW2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XPW
XPH6 WL6_N HIGH1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XPW
XNW6 WL6_N WLE WL6_S1 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three, WLE nearest the output for the fastest edge
XNL6 WL6_S1 LOW2 WL6_S2 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XNW
XNH6 WL6_S2 HIGH1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XNW
XPD6 WL6 WL6_N VDD VDD sky130_fd_pr__pfet_01v8 w=14.0 l=0.2 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 0.15 pF of wordline in well under 0.5 ns, L 0.2 leaks 0.13 nA/um at ff, 85 C where L 0.15 leaks 52
XND6 WL6 WL6_N VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.15 pF of wordline in well under 0.5 ns

* Decode row 7 and drive its wordline
XPW7 WL7_N WLE VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the driver input up in 0.1 ns, L 0.2 for standby leakage
XPL7 WL7_N LOW3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XPW
XPH7 WL7_N HIGH1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XPW
XNW7 WL7_N WLE WL7_S1 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three, WLE nearest the output for the fastest edge
XNL7 WL7_S1 LOW3 WL7_S2 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XNW
XNH7 WL7_S2 HIGH1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XNW
XPD7 WL7 WL7_N VDD VDD sky130_fd_pr__pfet_01v8 w=14.0 l=0.2 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 0.15 pF of wordline in well under 0.5 ns, L 0.2 leaks 0.13 nA/um at ff, 85 C where L 0.15 leaks 52
XND7 WL7 WL7_N VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.15 pF of wordline in well under 0.5 ns

* Decode row 8 and drive its wordline
XPW8 WL8_N WLE VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the driver input up in 0.1 ns, L 0.2 for standby leakage
XPL8 WL8_N LOW0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XPW
XPH8 WL8_N HIGH2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XPW
XNW8 WL8_N WLE WL8_S1 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three, WLE nearest the output for the fastest edge
XNL8 WL8_S1 LOW0 WL8_S2 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XNW
XNH8 WL8_S2 HIGH2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XNW
XPD8 WL8 WL8_N VDD VDD sky130_fd_pr__pfet_01v8 w=14.0 l=0.2 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 0.15 pF of wordline in well under 0.5 ns, L 0.2 leaks 0.13 nA/um at ff, 85 C where L 0.15 leaks 52
XND8 WL8 WL8_N VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.15 pF of wordline in well under 0.5 ns

* Decode row 9 and drive its wordline
XPW9 WL9_N WLE VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the driver input up in 0.1 ns, L 0.2 for standby leakage
XPL9 WL9_N LOW1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XPW
XPH9 WL9_N HIGH2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XPW
XNW9 WL9_N WLE WL9_S1 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three, WLE nearest the output for the fastest edge
XNL9 WL9_S1 LOW1 WL9_S2 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XNW
XNH9 WL9_S2 HIGH2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XNW
XPD9 WL9 WL9_N VDD VDD sky130_fd_pr__pfet_01v8 w=14.0 l=0.2 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 0.15 pF of wordline in well under 0.5 ns, L 0.2 leaks 0.13 nA/um at ff, 85 C where L 0.15 leaks 52
XND9 WL9 WL9_N VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.15 pF of wordline in well under 0.5 ns

* Decode row 10 and drive its wordline
XPW10 WL10_N WLE VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the driver input up in 0.1 ns, L 0.2 for standby leakage
XPL10 WL10_N LOW2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XPW
XPH10 WL10_N HIGH2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XPW
XNW10 WL10_N WLE WL10_S1 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three, WLE nearest the output for the fastest edge
XNL10 WL10_S1 LOW2 WL10_S2 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XNW
XNH10 WL10_S2 HIGH2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XNW
XPD10 WL10 WL10_N VDD VDD sky130_fd_pr__pfet_01v8 w=14.0 l=0.2 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 0.15 pF of wordline in well under 0.5 ns, L 0.2 leaks 0.13 nA/um at ff, 85 C where L 0.15 leaks 52
XND10 WL10 WL10_N VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.15 pF of wordline in well under 0.5 ns

* Decode row 11 and drive its wordline
XPW11 WL11_N WLE VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the driver input up in 0.1 ns, L 0.2 for standby leakage
XPL11 WL11_N LOW3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XPW
XPH11 WL11_N HIGH2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XPW
XNW11 WL11_N WLE WL11_S1 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three, WLE nearest the output for the fastest edge
XNL11 WL11_S1 LOW3 WL11_S2 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XNW
XNH11 WL11_S2 HIGH2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XNW
XPD11 WL11 WL11_N VDD VDD sky130_fd_pr__pfet_01v8 w=14.0 l=0.2 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 0.15 pF of wordline in well under 0.5 ns, L 0.2 leaks 0.13 nA/um at ff, 85 C where L 0.15 leaks 52
XND11 WL11 WL11_N VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.15 pF of wordline in well under 0.5 ns

* Decode row 12 and drive its wordline
XPW12 WL12_N WLE VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the driver input up in 0.1 ns, L 0.2 for standby leakage
XPL12 WL12_N LOW0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XPW
XPH12 WL12_N HIGH3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XPW
XNW12 WL12_N WLE WL12_S1 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three, WLE nearest the output for the fastest edge
XNL12 WL12_S1 LOW0 WL12_S2 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XNW
XNH12 WL12_S2 HIGH3 VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XNW
XPD12 WL12 WL12_N VDD VDD sky130_fd_pr__pfet_01v8 w=14.0 l=0.2 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 0.15 pF of wordline in well under 0.5 ns, L 0.2 leaks 0.13 nA/um at ff, 85 C where L 0.15 leaks 52
XND12 WL12 WL12_N VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.15 pF of wordline in well under 0.5 ns

* Decode row 13 and drive its wordline
XPW13 WL13_N WLE VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the driver input up in 0.1 ns, L 0.2 for standby leakage
XPL13 WL13_N LOW1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XPW
XPH13 WL13_N HIGH3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XPW
XNW13 WL13_N WLE WL13_S1 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three, WLE nearest the output for the fastest edge
XNL13 WL13_S1 LOW1 WL13_S2 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XNW
XNH13 WL13_S2 HIGH3 VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XNW
XPD13 WL13 WL13_N VDD VDD sky130_fd_pr__pfet_01v8 w=14.0 l=0.2 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 0.15 pF of wordline in well under 0.5 ns, L 0.2 leaks 0.13 nA/um at ff, 85 C where L 0.15 leaks 52
XND13 WL13 WL13_N VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.15 pF of wordline in well under 0.5 ns

* Decode row 14 and drive its wordline
XPW14 WL14_N WLE VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the driver input up in 0.1 ns, L 0.2 for standby leakage
XPL14 WL14_N LOW2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XPW
XPH14 WL14_N HIGH3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XPW
XNW14 WL14_N WLE WL14_S1 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three, WLE nearest the output for the fastest edge
XNL14 WL14_S1 LOW2 WL14_S2 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XNW
XNH14 WL14_S2 HIGH3 VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XNW
XPD14 WL14 WL14_N VDD VDD sky130_fd_pr__pfet_01v8 w=14.0 l=0.2 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 0.15 pF of wordline in well under 0.5 ns, L 0.2 leaks 0.13 nA/um at ff, 85 C where L 0.15 leaks 52
XND14 WL14 WL14_N VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.15 pF of wordline in well under 0.5 ns

* Decode row 15 and drive its wordline
XPW15 WL15_N WLE VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the driver input up in 0.1 ns, L 0.2 for standby leakage
XPL15 WL15_N LOW3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XPW
XPH15 WL15_N HIGH3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XPW
XNW15 WL15_N WLE WL15_S1 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three, WLE nearest the output for the fastest edge
XNL15 WL15_S1 LOW3 WL15_S2 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XNW
XNH15 WL15_S2 HIGH3 VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XNW
XPD15 WL15 WL15_N VDD VDD sky130_fd_pr__pfet_01v8 w=14.0 l=0.2 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 0.15 pF of wordline in well under 0.5 ns, L 0.2 leaks 0.13 nA/um at ff, 85 C where L 0.15 leaks 52
XND15 WL15 WL15_N VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.15 pF of wordline in well under 0.5 ns
.ends
