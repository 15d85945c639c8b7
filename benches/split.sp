Bitline split of the slice in fast mode
.option num_threads=1

Vdd vdd 0 {vdd}
.csparam supply={vdd}

* Drive the controls through kit buffers
* Access one reads row 0 (stored 1) in cycles 0 to 3, access two reads row 15 (stored 0) in cycles 4 to 7
.param cycle={mode > 0.5 ? 5n : 20n}
.csparam cycle={cycle}
Vpre pre_in 0 pwl(0 0 {cycle} 0 {cycle+0.1n} {vdd} {4*cycle} {vdd} {4*cycle+0.1n} 0 {5*cycle} 0 {5*cycle+0.1n} {vdd})
Vwle wle_in 0 pwl(0 0 {cycle} 0 {cycle+0.1n} {vdd} {2*cycle} {vdd} {2*cycle+0.1n} 0 {5*cycle} 0 {5*cycle+0.1n} {vdd} {6*cycle} {vdd} {6*cycle+0.1n} 0)
Vsae sae_in 0 pwl(0 0 {2.5*cycle} 0 {2.5*cycle+0.1n} {vdd} {4*cycle} {vdd} {4*cycle+0.1n} 0 {6.5*cycle} 0 {6.5*cycle+0.1n} {vdd} {8*cycle} {vdd} {8*cycle+0.1n} 0)
Vaddr addr_in 0 pwl(0 0 {3.5*cycle} 0 {3.5*cycle+0.1n} {vdd})
Vfast fast_in 0 {vdd*mode}
Vslow slow_in 0 {vdd*(1-mode)}
Vhigh high_in 0 {vdd}
Vlow low_in 0 0
Xbpre pre_in 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_4
Xbwle wle_in 0 0 vdd vdd wle sky130_fd_sc_hd__buf_4
Xbsae sae_in 0 0 vdd vdd sae sky130_fd_sc_hd__buf_4
Xba0 addr_in 0 0 vdd vdd a0 sky130_fd_sc_hd__buf_2
Xba1 addr_in 0 0 vdd vdd a1 sky130_fd_sc_hd__buf_2
Xba2 addr_in 0 0 vdd vdd a2 sky130_fd_sc_hd__buf_2
Xba3 addr_in 0 0 vdd vdd a3 sky130_fd_sc_hd__buf_2
Xbcsel0 high_in 0 0 vdd vdd csel0 sky130_fd_sc_hd__buf_4
Xbcsel1 low_in 0 0 vdd vdd csel1 sky130_fd_sc_hd__buf_4
Xbcseln0 low_in 0 0 vdd vdd csel_n0 sky130_fd_sc_hd__buf_4
Xbcseln1 high_in 0 0 vdd vdd csel_n1 sky130_fd_sc_hd__buf_4
Xbwde low_in 0 0 vdd vdd wde sky130_fd_sc_hd__buf_2
Xbdq low_in 0 0 vdd vdd dq sky130_fd_sc_hd__buf_2
Xbtail high_in 0 0 vdd vdd tail_on sky130_fd_sc_hd__buf_2
Xbfast fast_in 0 0 vdd vdd fast sky130_fd_sc_hd__buf_2
Xbfastn slow_in 0 0 vdd vdd fast_n sky130_fd_sc_hd__buf_2

* Bias the tail line like the bias block, a poly resistor into a diode NMOS
Xrref vdd vbn 0 sky130_fd_pr__res_high_po_0p35 l=40
Xnref vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=1.0 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Decode the rows
Xdec a0 a1 a2 a3 wle wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 row_decoder

* Load each wordline with the other seven slices, 4 access gates and 13 fF of wire each
Cother0 wl0 0 126f
Cother1 wl1 0 126f
Cother2 wl2 0 126f
Cother3 wl3 0 126f
Cother4 wl4 0 126f
Cother5 wl5 0 126f
Cother6 wl6 0 126f
Cother7 wl7 0 126f
Cother8 wl8 0 126f
Cother9 wl9 0 126f
Cother10 wl10 0 126f
Cother11 wl11 0 126f
Cother12 wl12 0 126f
Cother13 wl13 0 126f
Cother14 wl14 0 126f
Cother15 wl15 0 126f

* Place the slice and load its output
Xslice wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n csel0 csel1 csel_n0 csel_n1 wde dq sae vbn tail_on fast fast_n dout sl slb vdd 0 slice
Xload dout 0 0 vdd vdd dout_n sky130_fd_sc_hd__inv_2

* Start with precharged lines and every cell written
.ic v(xslice.bl0)={vdd} v(xslice.blb0)={vdd} v(xslice.bl1)={vdd} v(xslice.blb1)={vdd} v(sl)={vdd} v(slb)={vdd}
.ic v(xslice.xcol0_r0.q)={vdd} v(xslice.xcol0_r0.qb)=0
+ v(xslice.xcol1_r0.q)=0 v(xslice.xcol1_r0.qb)={vdd}
+ v(xslice.xcol0_r1.q)=0 v(xslice.xcol0_r1.qb)={vdd}
+ v(xslice.xcol1_r1.q)={vdd} v(xslice.xcol1_r1.qb)=0
+ v(xslice.xcol0_r2.q)=0 v(xslice.xcol0_r2.qb)={vdd}
+ v(xslice.xcol1_r2.q)={vdd} v(xslice.xcol1_r2.qb)=0
+ v(xslice.xcol0_r3.q)=0 v(xslice.xcol0_r3.qb)={vdd}
+ v(xslice.xcol1_r3.q)={vdd} v(xslice.xcol1_r3.qb)=0
+ v(xslice.xcol0_r4.q)=0 v(xslice.xcol0_r4.qb)={vdd}
+ v(xslice.xcol1_r4.q)={vdd} v(xslice.xcol1_r4.qb)=0
+ v(xslice.xcol0_r5.q)=0 v(xslice.xcol0_r5.qb)={vdd}
+ v(xslice.xcol1_r5.q)={vdd} v(xslice.xcol1_r5.qb)=0
+ v(xslice.xcol0_r6.q)=0 v(xslice.xcol0_r6.qb)={vdd}
+ v(xslice.xcol1_r6.q)={vdd} v(xslice.xcol1_r6.qb)=0
+ v(xslice.xcol0_r7.q)=0 v(xslice.xcol0_r7.qb)={vdd}
+ v(xslice.xcol1_r7.q)={vdd} v(xslice.xcol1_r7.qb)=0
+ v(xslice.xcol0_r8.q)=0 v(xslice.xcol0_r8.qb)={vdd}
+ v(xslice.xcol1_r8.q)={vdd} v(xslice.xcol1_r8.qb)=0
+ v(xslice.xcol0_r9.q)=0 v(xslice.xcol0_r9.qb)={vdd}
+ v(xslice.xcol1_r9.q)={vdd} v(xslice.xcol1_r9.qb)=0
+ v(xslice.xcol0_r10.q)=0 v(xslice.xcol0_r10.qb)={vdd}
+ v(xslice.xcol1_r10.q)={vdd} v(xslice.xcol1_r10.qb)=0
+ v(xslice.xcol0_r11.q)=0 v(xslice.xcol0_r11.qb)={vdd}
+ v(xslice.xcol1_r11.q)={vdd} v(xslice.xcol1_r11.qb)=0
+ v(xslice.xcol0_r12.q)=0 v(xslice.xcol0_r12.qb)={vdd}
+ v(xslice.xcol1_r12.q)={vdd} v(xslice.xcol1_r12.qb)=0
+ v(xslice.xcol0_r13.q)=0 v(xslice.xcol0_r13.qb)={vdd}
+ v(xslice.xcol1_r13.q)={vdd} v(xslice.xcol1_r13.qb)=0
+ v(xslice.xcol0_r14.q)=0 v(xslice.xcol0_r14.qb)={vdd}
+ v(xslice.xcol1_r14.q)={vdd} v(xslice.xcol1_r14.qb)=0
+ v(xslice.xcol0_r15.q)=0 v(xslice.xcol0_r15.qb)={vdd}
+ v(xslice.xcol1_r15.q)={vdd} v(xslice.xcol1_r15.qb)=0

.control
save v(wl0) v(wl15) v(sae) v(sl) v(slb) v(xslice.bl0) v(xslice.blb0) v(pre_n)
let stop = 8 * cycle
let first = cycle
let second = 5 * cycle
let settled = 5 * cycle - 0.1n
tran 10p $&stop
let half = $&supply / 2
let sense_one = v(sl) - v(slb)
let sense_zero = v(slb) - v(sl)
let bit_one = v(xslice.bl0) - v(xslice.blb0)
let bit_zero = v(xslice.blb0) - v(xslice.bl0)

* Measure the split at SAE of each read
meas tran tsae1 when v(sae)=half rise=1
meas tran tsae2 when v(sae)=half rise=2
meas tran split1 find sense_one at=tsae1
meas tran split2 find sense_zero at=tsae2

* Measure the time to 100 mV of bitline split
meas tran twl1 when v(wl0)=half rise=1
meas tran twl2 when v(wl15)=half rise=1
meas tran tbl1 when bit_one=0.1 rise=1 from=$&first
meas tran tbl2 when bit_zero=0.1 rise=1 from=$&second

* Measure the wordline edges, 10 to 90 percent
let low_edge = 0.1 * $&supply
let high_edge = 0.9 * $&supply
meas tran wl_r10 when v(wl0)=low_edge rise=1
meas tran wl_r90 when v(wl0)=high_edge rise=1
meas tran wl_f90 when v(wl0)=high_edge fall=1
meas tran wl_f10 when v(wl0)=low_edge fall=1
meas tran sl_top max v(sl) from=$&first
meas tran slb_bottom min v(slb) from=$&first

* Check the bitlines recovered at the end of the second precharge
meas tran bl_end find v(xslice.bl0) at=$&settled
meas tran blb_end find v(xslice.blb0) at=$&settled

let split_mv = 1000 * min(split1, split2)
let t100_ns = 1e9 * max(tbl1 - twl1, tbl2 - twl2)
let recovery_mv = 1000 * ($&supply - min(bl_end, blb_end))
echo "split_mv = $&split_mv"
echo "t100_ns = $&t100_ns"
echo "recovery_mv = $&recovery_mv"
let wl_rise_ns = 1e9 * (wl_r90 - wl_r10)
let wl_fall_ns = 1e9 * (wl_f10 - wl_f90)
echo "wl_rise_ns = $&wl_rise_ns"
echo "wl_fall_ns = $&wl_fall_ns"
.endc
.end
