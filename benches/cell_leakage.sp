Standby leakage of one bitcell and one slice
.option num_threads=1

Vdd vdd 0 {vdd}
.csparam supply={vdd}

* Measure the cell and the slice on supplies of their own
Vcell vcell 0 {vdd}
Vbit vbit 0 {vdd}
Vslice vslice 0 {vdd}
Vdec vdec 0 {vdd}

* Hold the controls in standby through kit buffers
Vhigh high_in 0 {vdd}
Vlow low_in 0 0
Xbhigh high_in 0 0 vdd vdd high sky130_fd_sc_hd__buf_4
Xblow low_in 0 0 vdd vdd low sky130_fd_sc_hd__buf_4
Xbwl high_in 0 0 vdd vdd wl sky130_fd_sc_hd__inv_2

* Hold one cell with its wordline low and its bitlines at VDD through the poly
Xrbl vbit bl 0 sky130_fd_pr__res_high_po_0p35 l=0.5
Xrblb vbit blb 0 sky130_fd_pr__res_high_po_0p35 l=0.5
Xcell bl blb wl vcell 0 bitcell
.ic v(xcell.q)={vdd} v(xcell.qb)=0

* Hold one slice in standby: PRE_N low, VBN and tails off, wordlines low from the decoder
Xdec low low low low low wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdec 0 row_decoder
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
Xslice wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 low high low low high low low low low low low high dout sl slb vslice 0 slice
Xload dout 0 0 vdd vdd dout_n sky130_fd_sc_hd__inv_2
.ic v(xslice.xcol0_r0.q)={vdd} v(xslice.xcol0_r0.qb)=0
.ic v(xslice.xcol1_r0.q)=0 v(xslice.xcol1_r0.qb)={vdd}
.ic v(xslice.xcol0_r1.q)=0 v(xslice.xcol0_r1.qb)={vdd}
.ic v(xslice.xcol1_r1.q)={vdd} v(xslice.xcol1_r1.qb)=0
.ic v(xslice.xcol0_r2.q)={vdd} v(xslice.xcol0_r2.qb)=0
.ic v(xslice.xcol1_r2.q)=0 v(xslice.xcol1_r2.qb)={vdd}
.ic v(xslice.xcol0_r3.q)=0 v(xslice.xcol0_r3.qb)={vdd}
.ic v(xslice.xcol1_r3.q)={vdd} v(xslice.xcol1_r3.qb)=0
.ic v(xslice.xcol0_r4.q)={vdd} v(xslice.xcol0_r4.qb)=0
.ic v(xslice.xcol1_r4.q)=0 v(xslice.xcol1_r4.qb)={vdd}
.ic v(xslice.xcol0_r5.q)=0 v(xslice.xcol0_r5.qb)={vdd}
.ic v(xslice.xcol1_r5.q)={vdd} v(xslice.xcol1_r5.qb)=0
.ic v(xslice.xcol0_r6.q)={vdd} v(xslice.xcol0_r6.qb)=0
.ic v(xslice.xcol1_r6.q)=0 v(xslice.xcol1_r6.qb)={vdd}
.ic v(xslice.xcol0_r7.q)=0 v(xslice.xcol0_r7.qb)={vdd}
.ic v(xslice.xcol1_r7.q)={vdd} v(xslice.xcol1_r7.qb)=0
.ic v(xslice.xcol0_r8.q)={vdd} v(xslice.xcol0_r8.qb)=0
.ic v(xslice.xcol1_r8.q)=0 v(xslice.xcol1_r8.qb)={vdd}
.ic v(xslice.xcol0_r9.q)=0 v(xslice.xcol0_r9.qb)={vdd}
.ic v(xslice.xcol1_r9.q)={vdd} v(xslice.xcol1_r9.qb)=0
.ic v(xslice.xcol0_r10.q)={vdd} v(xslice.xcol0_r10.qb)=0
.ic v(xslice.xcol1_r10.q)=0 v(xslice.xcol1_r10.qb)={vdd}
.ic v(xslice.xcol0_r11.q)=0 v(xslice.xcol0_r11.qb)={vdd}
.ic v(xslice.xcol1_r11.q)={vdd} v(xslice.xcol1_r11.qb)=0
.ic v(xslice.xcol0_r12.q)={vdd} v(xslice.xcol0_r12.qb)=0
.ic v(xslice.xcol1_r12.q)=0 v(xslice.xcol1_r12.qb)={vdd}
.ic v(xslice.xcol0_r13.q)=0 v(xslice.xcol0_r13.qb)={vdd}
.ic v(xslice.xcol1_r13.q)={vdd} v(xslice.xcol1_r13.qb)=0
.ic v(xslice.xcol0_r14.q)={vdd} v(xslice.xcol0_r14.qb)=0
.ic v(xslice.xcol1_r14.q)=0 v(xslice.xcol1_r14.qb)={vdd}
.ic v(xslice.xcol0_r15.q)=0 v(xslice.xcol0_r15.qb)={vdd}
.ic v(xslice.xcol1_r15.q)={vdd} v(xslice.xcol1_r15.qb)=0
.ic v(xslice.bl0)={vdd} v(xslice.blb0)={vdd} v(xslice.bl1)={vdd} v(xslice.blb1)={vdd}

.control
save v(xcell.q) v(xcell.qb) i(Vcell) i(Vbit) i(Vslice) i(Vdec) v(xslice.xcol0_r0.q) v(xslice.xcol0_r0.qb) v(xslice.xcol1_r0.q) v(xslice.xcol1_r0.qb) v(xslice.xcol0_r1.q) v(xslice.xcol0_r1.qb) v(xslice.xcol1_r1.q) v(xslice.xcol1_r1.qb) v(xslice.xcol0_r2.q) v(xslice.xcol0_r2.qb) v(xslice.xcol1_r2.q) v(xslice.xcol1_r2.qb) v(xslice.xcol0_r3.q) v(xslice.xcol0_r3.qb) v(xslice.xcol1_r3.q) v(xslice.xcol1_r3.qb) v(xslice.xcol0_r4.q) v(xslice.xcol0_r4.qb) v(xslice.xcol1_r4.q) v(xslice.xcol1_r4.qb) v(xslice.xcol0_r5.q) v(xslice.xcol0_r5.qb) v(xslice.xcol1_r5.q) v(xslice.xcol1_r5.qb) v(xslice.xcol0_r6.q) v(xslice.xcol0_r6.qb) v(xslice.xcol1_r6.q) v(xslice.xcol1_r6.qb) v(xslice.xcol0_r7.q) v(xslice.xcol0_r7.qb) v(xslice.xcol1_r7.q) v(xslice.xcol1_r7.qb) v(xslice.xcol0_r8.q) v(xslice.xcol0_r8.qb) v(xslice.xcol1_r8.q) v(xslice.xcol1_r8.qb) v(xslice.xcol0_r9.q) v(xslice.xcol0_r9.qb) v(xslice.xcol1_r9.q) v(xslice.xcol1_r9.qb) v(xslice.xcol0_r10.q) v(xslice.xcol0_r10.qb) v(xslice.xcol1_r10.q) v(xslice.xcol1_r10.qb) v(xslice.xcol0_r11.q) v(xslice.xcol0_r11.qb) v(xslice.xcol1_r11.q) v(xslice.xcol1_r11.qb) v(xslice.xcol0_r12.q) v(xslice.xcol0_r12.qb) v(xslice.xcol1_r12.q) v(xslice.xcol1_r12.qb) v(xslice.xcol0_r13.q) v(xslice.xcol0_r13.qb) v(xslice.xcol1_r13.q) v(xslice.xcol1_r13.qb) v(xslice.xcol0_r14.q) v(xslice.xcol0_r14.qb) v(xslice.xcol1_r14.q) v(xslice.xcol1_r14.qb) v(xslice.xcol0_r15.q) v(xslice.xcol0_r15.qb) v(xslice.xcol1_r15.q) v(xslice.xcol1_r15.qb)
tran 50p 20n

* Check that no cell sits near its metastable point when averaging starts
let slice_split = abs(v(xcell.q) - v(xcell.qb))
let slice_split = min(slice_split, abs(v(xslice.xcol0_r0.q) - v(xslice.xcol0_r0.qb)))
let slice_split = min(slice_split, abs(v(xslice.xcol1_r0.q) - v(xslice.xcol1_r0.qb)))
let slice_split = min(slice_split, abs(v(xslice.xcol0_r1.q) - v(xslice.xcol0_r1.qb)))
let slice_split = min(slice_split, abs(v(xslice.xcol1_r1.q) - v(xslice.xcol1_r1.qb)))
let slice_split = min(slice_split, abs(v(xslice.xcol0_r2.q) - v(xslice.xcol0_r2.qb)))
let slice_split = min(slice_split, abs(v(xslice.xcol1_r2.q) - v(xslice.xcol1_r2.qb)))
let slice_split = min(slice_split, abs(v(xslice.xcol0_r3.q) - v(xslice.xcol0_r3.qb)))
let slice_split = min(slice_split, abs(v(xslice.xcol1_r3.q) - v(xslice.xcol1_r3.qb)))
let slice_split = min(slice_split, abs(v(xslice.xcol0_r4.q) - v(xslice.xcol0_r4.qb)))
let slice_split = min(slice_split, abs(v(xslice.xcol1_r4.q) - v(xslice.xcol1_r4.qb)))
let slice_split = min(slice_split, abs(v(xslice.xcol0_r5.q) - v(xslice.xcol0_r5.qb)))
let slice_split = min(slice_split, abs(v(xslice.xcol1_r5.q) - v(xslice.xcol1_r5.qb)))
let slice_split = min(slice_split, abs(v(xslice.xcol0_r6.q) - v(xslice.xcol0_r6.qb)))
let slice_split = min(slice_split, abs(v(xslice.xcol1_r6.q) - v(xslice.xcol1_r6.qb)))
let slice_split = min(slice_split, abs(v(xslice.xcol0_r7.q) - v(xslice.xcol0_r7.qb)))
let slice_split = min(slice_split, abs(v(xslice.xcol1_r7.q) - v(xslice.xcol1_r7.qb)))
let slice_split = min(slice_split, abs(v(xslice.xcol0_r8.q) - v(xslice.xcol0_r8.qb)))
let slice_split = min(slice_split, abs(v(xslice.xcol1_r8.q) - v(xslice.xcol1_r8.qb)))
let slice_split = min(slice_split, abs(v(xslice.xcol0_r9.q) - v(xslice.xcol0_r9.qb)))
let slice_split = min(slice_split, abs(v(xslice.xcol1_r9.q) - v(xslice.xcol1_r9.qb)))
let slice_split = min(slice_split, abs(v(xslice.xcol0_r10.q) - v(xslice.xcol0_r10.qb)))
let slice_split = min(slice_split, abs(v(xslice.xcol1_r10.q) - v(xslice.xcol1_r10.qb)))
let slice_split = min(slice_split, abs(v(xslice.xcol0_r11.q) - v(xslice.xcol0_r11.qb)))
let slice_split = min(slice_split, abs(v(xslice.xcol1_r11.q) - v(xslice.xcol1_r11.qb)))
let slice_split = min(slice_split, abs(v(xslice.xcol0_r12.q) - v(xslice.xcol0_r12.qb)))
let slice_split = min(slice_split, abs(v(xslice.xcol1_r12.q) - v(xslice.xcol1_r12.qb)))
let slice_split = min(slice_split, abs(v(xslice.xcol0_r13.q) - v(xslice.xcol0_r13.qb)))
let slice_split = min(slice_split, abs(v(xslice.xcol1_r13.q) - v(xslice.xcol1_r13.qb)))
let slice_split = min(slice_split, abs(v(xslice.xcol0_r14.q) - v(xslice.xcol0_r14.qb)))
let slice_split = min(slice_split, abs(v(xslice.xcol1_r14.q) - v(xslice.xcol1_r14.qb)))
let slice_split = min(slice_split, abs(v(xslice.xcol0_r15.q) - v(xslice.xcol0_r15.qb)))
let slice_split = min(slice_split, abs(v(xslice.xcol1_r15.q) - v(xslice.xcol1_r15.qb)))
meas tran split_start find slice_split at=10n
let cell_split_mv = 1000 * split_start

* Average the supply currents over the second half
meas tran icell avg i(Vcell) from=10n to=20n
meas tran ibit avg i(Vbit) from=10n to=20n
meas tran islice avg i(Vslice) from=10n to=20n
meas tran idec avg i(Vdec) from=10n to=20n
let cell_leak_na = -1e9 * (icell + ibit)
let slice_leak_na = -1e9 * islice
let decoder_leak_na = -1e9 * idec
echo "cell_split_mv = $&cell_split_mv"
echo "cell_leak_na = $&cell_leak_na"
echo "slice_leak_na = $&slice_leak_na"
echo "decoder_leak_na = $&decoder_leak_na"
.endc
.end
