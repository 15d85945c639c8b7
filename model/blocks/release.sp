Release of the precharge, and SLB following SL as a current pulls SL down at a read's pace and slowly
.include @HEADER@
.include @NETLIST@
.option num_threads=1
.param mode=1
.param edge=0.1n
.param fast_sink=@FAST_SINK@
.param slow_sink=8u
.csparam stop=28n

* Drive PRE_N as the top level does, through a buf_16 with the wire and the other seven slices
* Release at 2 ns, precharge again from 8 ns and release at 10 ns
Vdd vdd 0 {vdd}
Vpre pre_d 0 pwl(0 0 2n 0 {2n+edge} {vdd} 8n {vdd} {8n+edge} 0 10n 0 {10n+edge} {vdd})
XBPRE pre_d 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_16
CWPRE pre_n 0 60f
COTHERPRE pre_n 0 59f

* Select column 0 and bias the sense amplifier as in a fast-mode read
Vlow low 0 0
Vsae sae 0 0
Vwde wde 0 0
Vdq dq 0 0
Vtail tail_on 0 {vdd}
Vfast fast 0 {vdd*mode}
Vfastn fast_n 0 {vdd*(1-mode)}
Vcsel0 csel0 0 {vdd}
Vcsel1 csel1 0 0
Vcseln0 csel_n0 0 0
Vcseln1 csel_n1 0 {vdd}
Xbias tail_on vbn vdd 0 bias

* Pull SL toward VSS with SLB floating, with a cell's read current from when a read's wordline would cross
* VDD/2, and slowly from 12 ns, tapering the current near VSS
.param sink_start=@SINK_START@
.param sink_rise=@SINK_RISE@
Bsink sl 0 I={(fast_sink * min(1, max(0, (time - sink_start) / sink_rise)) * (time < 7n ? 1 : 0)
+ + slow_sink * min(1, max(0, (time - 12n) / 0.5n))) * min(1, max(0, v(sl) / 0.2))}

Xslice low low low low low low low low low low low low low low low low
+ pre_n csel0 csel1 csel_n0 csel_n1 wde dq sae vbn tail_on fast fast_n dout sl slb vdd 0 slice

.control
tran 5p $&stop 0 20p
set wr_singlescale
set wr_vecnames
wrdata @OUT@ v(pre_n) v(sl) v(slb) v(xslice.bl0) v(xslice.blb0) v(xslice.bl1) v(xslice.blb1)
.endc
.end
