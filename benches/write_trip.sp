Write trip and write of the bitcell through the mux and write driver
.option num_threads=1

Vdd vdd 0 {vdd}
.csparam supply={vdd}

* Drive the write controls through kit buffers, 5 ns cycles
* Slice W writes 0 into row 0 (stored 1) in cycle 1, from 5 to 10 ns
Vpre pre_in 0 pwl(0 0 5n 0 5.1n {vdd})
Vwle wle_in 0 pwl(0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0)
Vwde wde_in 0 pwl(0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0)
Vhigh high_in 0 {vdd}
Vlow low_in 0 0
Xbpre pre_in 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_4
Xbwle wle_in 0 0 vdd vdd wle sky130_fd_sc_hd__buf_4
Xbwde wde_in 0 0 vdd vdd wde sky130_fd_sc_hd__buf_4
Xbdq low_in 0 0 vdd vdd dq sky130_fd_sc_hd__buf_4
Xbcsel0 high_in 0 0 vdd vdd csel0 sky130_fd_sc_hd__buf_4
Xbcsel1 low_in 0 0 vdd vdd csel1 sky130_fd_sc_hd__buf_4
Xbcseln0 low_in 0 0 vdd vdd csel_n0 sky130_fd_sc_hd__buf_4
Xbcseln1 high_in 0 0 vdd vdd csel_n1 sky130_fd_sc_hd__buf_4
Xbsae low_in 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2
Xbtail high_in 0 0 vdd vdd tail_on sky130_fd_sc_hd__buf_2
Xbfast high_in 0 0 vdd vdd fast sky130_fd_sc_hd__buf_2
Xbfastn low_in 0 0 vdd vdd fast_n sky130_fd_sc_hd__buf_2
Xbaddr low_in 0 0 vdd vdd addr sky130_fd_sc_hd__buf_2

* Bias the tail line like the bias block
Xrref vdd vbn 0 sky130_fd_pr__res_high_po_0p35 l=40
Xnref vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=1.0 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Write through slice W, its wordlines loaded by the other seven slices
Xdecw addr addr addr addr wle wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vdd 0 row_decoder
Cother_w0 wwl0 0 126f
Cother_w1 wwl1 0 126f
Cother_w2 wwl2 0 126f
Cother_w3 wwl3 0 126f
Cother_w4 wwl4 0 126f
Cother_w5 wwl5 0 126f
Cother_w6 wwl6 0 126f
Cother_w7 wwl7 0 126f
Cother_w8 wwl8 0 126f
Cother_w9 wwl9 0 126f
Cother_w10 wwl10 0 126f
Cother_w11 wwl11 0 126f
Cother_w12 wwl12 0 126f
Cother_w13 wwl13 0 126f
Cother_w14 wwl14 0 126f
Cother_w15 wwl15 0 126f
Xw wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 pre_n csel0 csel1 csel_n0 csel_n1 wde dq sae vbn tail_on fast fast_n doutw slw slbw vdd 0 slice
Xloadw doutw 0 0 vdd vdd doutw_n sky130_fd_sc_hd__inv_2

* Find the trip on slice T: wordline high from 20 ns, SL ramped down from 22 to 62 ns, then SLB from 70 to 110 ns
Vwlet wlet_in 0 pwl(0 0 20n 0 20.1n {vdd})
Xbwlet wlet_in 0 0 vdd vdd wlet sky130_fd_sc_hd__buf_4
Xdect addr addr addr addr wlet twl0 twl1 twl2 twl3 twl4 twl5 twl6 twl7 twl8 twl9 twl10 twl11 twl12 twl13 twl14 twl15 vdd 0 row_decoder
Cother_t0 twl0 0 126f
Cother_t1 twl1 0 126f
Cother_t2 twl2 0 126f
Cother_t3 twl3 0 126f
Cother_t4 twl4 0 126f
Cother_t5 twl5 0 126f
Cother_t6 twl6 0 126f
Cother_t7 twl7 0 126f
Cother_t8 twl8 0 126f
Cother_t9 twl9 0 126f
Cother_t10 twl10 0 126f
Cother_t11 twl11 0 126f
Cother_t12 twl12 0 126f
Cother_t13 twl13 0 126f
Cother_t14 twl14 0 126f
Cother_t15 twl15 0 126f
Vrampsl rampsl 0 pwl(0 {vdd} 22n {vdd} 62n 0 64n 0 64.5n {vdd})
Vrampslb rampslb 0 pwl(0 {vdd} 70n {vdd} 110n 0)
Xrsl rampsl slt 0 sky130_fd_pr__res_high_po_0p35 l=0.5
Xrslb rampslb slbt 0 sky130_fd_pr__res_high_po_0p35 l=0.5
Xt twl0 twl1 twl2 twl3 twl4 twl5 twl6 twl7 twl8 twl9 twl10 twl11 twl12 twl13 twl14 twl15 high csel0 csel1 csel_n0 csel_n1 low dq low vbn tail_on fast fast_n doutt slt slbt vdd 0 slice
Xbhigh high_in 0 0 vdd vdd high sky130_fd_sc_hd__buf_2
Xblow low_in 0 0 vdd vdd low sky130_fd_sc_hd__buf_2
Xloadt doutt 0 0 vdd vdd doutt_n sky130_fd_sc_hd__inv_2

* Start with precharged lines and every cell written
.ic v(xw.xcol0_r0.q)={vdd} v(xw.xcol0_r0.qb)=0
.ic v(xw.xcol1_r0.q)=0 v(xw.xcol1_r0.qb)={vdd}
.ic v(xw.xcol0_r1.q)=0 v(xw.xcol0_r1.qb)={vdd}
.ic v(xw.xcol1_r1.q)={vdd} v(xw.xcol1_r1.qb)=0
.ic v(xw.xcol0_r2.q)=0 v(xw.xcol0_r2.qb)={vdd}
.ic v(xw.xcol1_r2.q)={vdd} v(xw.xcol1_r2.qb)=0
.ic v(xw.xcol0_r3.q)=0 v(xw.xcol0_r3.qb)={vdd}
.ic v(xw.xcol1_r3.q)={vdd} v(xw.xcol1_r3.qb)=0
.ic v(xw.xcol0_r4.q)=0 v(xw.xcol0_r4.qb)={vdd}
.ic v(xw.xcol1_r4.q)={vdd} v(xw.xcol1_r4.qb)=0
.ic v(xw.xcol0_r5.q)=0 v(xw.xcol0_r5.qb)={vdd}
.ic v(xw.xcol1_r5.q)={vdd} v(xw.xcol1_r5.qb)=0
.ic v(xw.xcol0_r6.q)=0 v(xw.xcol0_r6.qb)={vdd}
.ic v(xw.xcol1_r6.q)={vdd} v(xw.xcol1_r6.qb)=0
.ic v(xw.xcol0_r7.q)=0 v(xw.xcol0_r7.qb)={vdd}
.ic v(xw.xcol1_r7.q)={vdd} v(xw.xcol1_r7.qb)=0
.ic v(xw.xcol0_r8.q)=0 v(xw.xcol0_r8.qb)={vdd}
.ic v(xw.xcol1_r8.q)={vdd} v(xw.xcol1_r8.qb)=0
.ic v(xw.xcol0_r9.q)=0 v(xw.xcol0_r9.qb)={vdd}
.ic v(xw.xcol1_r9.q)={vdd} v(xw.xcol1_r9.qb)=0
.ic v(xw.xcol0_r10.q)=0 v(xw.xcol0_r10.qb)={vdd}
.ic v(xw.xcol1_r10.q)={vdd} v(xw.xcol1_r10.qb)=0
.ic v(xw.xcol0_r11.q)=0 v(xw.xcol0_r11.qb)={vdd}
.ic v(xw.xcol1_r11.q)={vdd} v(xw.xcol1_r11.qb)=0
.ic v(xw.xcol0_r12.q)=0 v(xw.xcol0_r12.qb)={vdd}
.ic v(xw.xcol1_r12.q)={vdd} v(xw.xcol1_r12.qb)=0
.ic v(xw.xcol0_r13.q)=0 v(xw.xcol0_r13.qb)={vdd}
.ic v(xw.xcol1_r13.q)={vdd} v(xw.xcol1_r13.qb)=0
.ic v(xw.xcol0_r14.q)=0 v(xw.xcol0_r14.qb)={vdd}
.ic v(xw.xcol1_r14.q)={vdd} v(xw.xcol1_r14.qb)=0
.ic v(xw.xcol0_r15.q)=0 v(xw.xcol0_r15.qb)={vdd}
.ic v(xw.xcol1_r15.q)={vdd} v(xw.xcol1_r15.qb)=0
.ic v(xw.bl0)={vdd}
.ic v(xw.blb0)={vdd}
.ic v(xw.bl1)={vdd}
.ic v(xw.blb1)={vdd}
.ic v(xt.xcol0_r0.q)={vdd} v(xt.xcol0_r0.qb)=0
.ic v(xt.xcol1_r0.q)=0 v(xt.xcol1_r0.qb)={vdd}
.ic v(xt.xcol0_r1.q)=0 v(xt.xcol0_r1.qb)={vdd}
.ic v(xt.xcol1_r1.q)={vdd} v(xt.xcol1_r1.qb)=0
.ic v(xt.xcol0_r2.q)=0 v(xt.xcol0_r2.qb)={vdd}
.ic v(xt.xcol1_r2.q)={vdd} v(xt.xcol1_r2.qb)=0
.ic v(xt.xcol0_r3.q)=0 v(xt.xcol0_r3.qb)={vdd}
.ic v(xt.xcol1_r3.q)={vdd} v(xt.xcol1_r3.qb)=0
.ic v(xt.xcol0_r4.q)=0 v(xt.xcol0_r4.qb)={vdd}
.ic v(xt.xcol1_r4.q)={vdd} v(xt.xcol1_r4.qb)=0
.ic v(xt.xcol0_r5.q)=0 v(xt.xcol0_r5.qb)={vdd}
.ic v(xt.xcol1_r5.q)={vdd} v(xt.xcol1_r5.qb)=0
.ic v(xt.xcol0_r6.q)=0 v(xt.xcol0_r6.qb)={vdd}
.ic v(xt.xcol1_r6.q)={vdd} v(xt.xcol1_r6.qb)=0
.ic v(xt.xcol0_r7.q)=0 v(xt.xcol0_r7.qb)={vdd}
.ic v(xt.xcol1_r7.q)={vdd} v(xt.xcol1_r7.qb)=0
.ic v(xt.xcol0_r8.q)=0 v(xt.xcol0_r8.qb)={vdd}
.ic v(xt.xcol1_r8.q)={vdd} v(xt.xcol1_r8.qb)=0
.ic v(xt.xcol0_r9.q)=0 v(xt.xcol0_r9.qb)={vdd}
.ic v(xt.xcol1_r9.q)={vdd} v(xt.xcol1_r9.qb)=0
.ic v(xt.xcol0_r10.q)=0 v(xt.xcol0_r10.qb)={vdd}
.ic v(xt.xcol1_r10.q)={vdd} v(xt.xcol1_r10.qb)=0
.ic v(xt.xcol0_r11.q)=0 v(xt.xcol0_r11.qb)={vdd}
.ic v(xt.xcol1_r11.q)={vdd} v(xt.xcol1_r11.qb)=0
.ic v(xt.xcol0_r12.q)=0 v(xt.xcol0_r12.qb)={vdd}
.ic v(xt.xcol1_r12.q)={vdd} v(xt.xcol1_r12.qb)=0
.ic v(xt.xcol0_r13.q)=0 v(xt.xcol0_r13.qb)={vdd}
.ic v(xt.xcol1_r13.q)={vdd} v(xt.xcol1_r13.qb)=0
.ic v(xt.xcol0_r14.q)=0 v(xt.xcol0_r14.qb)={vdd}
.ic v(xt.xcol1_r14.q)={vdd} v(xt.xcol1_r14.qb)=0
.ic v(xt.xcol0_r15.q)=0 v(xt.xcol0_r15.qb)={vdd}
.ic v(xt.xcol1_r15.q)={vdd} v(xt.xcol1_r15.qb)=0
.ic v(xt.bl0)={vdd}
.ic v(xt.blb0)={vdd}
.ic v(xt.bl1)={vdd}
.ic v(xt.blb1)={vdd}

.control
save v(wwl0) v(xw.bl0) v(xw.xcol0_r0.q) v(xw.xcol0_r0.qb) v(xt.bl0) v(xt.blb0) v(xt.xcol0_r0.q) v(xt.xcol0_r0.qb)
tran 50p 112n
let half = $&supply / 2

* Check the real write at the end of cycle 1 and after the wordline fell
meas tran twl when v(wwl0)=half rise=1
meas tran tflip when v(xw.xcol0_r0.qb)=half rise=1
meas tran bl_low find v(xw.bl0) at=9.9n
meas tran q_end find v(xw.xcol0_r0.q) at=9.9n
meas tran qb_end find v(xw.xcol0_r0.qb) at=9.9n
meas tran q_held find v(xw.xcol0_r0.q) at=19.9n
meas tran qb_held find v(xw.xcol0_r0.qb) at=19.9n
let write_ok = (q_end lt 0.2 * $&supply) * (qb_end gt 0.8 * $&supply) * (q_held lt 0.2 * $&supply) * (qb_held gt 0.8 * $&supply)
let write_ns = 1e9 * (tflip - twl)

* Find the bitline voltage at which the cell flips, on each side
meas tran tzero when v(xt.xcol0_r0.qb)=half rise=1 from=21n
meas tran trip_zero find v(xt.bl0) at=tzero
meas tran tone when v(xt.xcol0_r0.q)=half rise=1 from=65n
meas tran trip_one find v(xt.blb0) at=tone

let trip = min(trip_zero, trip_one)
let trip_mv = 1000 * trip
let low_mv = 1000 * bl_low
let margin_pct = 100 * (trip - bl_low) / $&supply
echo "trip_mv = $&trip_mv"
echo "low_mv = $&low_mv"
echo "margin_pct = $&margin_pct"
echo "write_ok = $&write_ok"
echo "write_ns = $&write_ns"
.endc
.end
