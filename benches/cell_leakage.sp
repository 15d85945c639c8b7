Standby leakage of one bitcell and one slice
.option num_threads=1
.include $ROOT/ip/sense_amp.spice
.include $ROOT/ip/slice.spice
.csparam supply={vdd}

* Feed the cell, the slice, the decoder and the bias from supplies of their own
Vdd vdd 0 {vdd}
Vcell vdd_cell 0 {vdd}
Vslice vdd_slice 0 {vdd}
Vdecoder vdd_decoder 0 {vdd}
Vbias vdd_bias 0 {vdd}

* Hold the standby controls through kit buffers, as the sequencer leaves them
Vhigh high_d 0 {vdd}
Vlow low_d 0 0
XBHIGH high_d 0 0 vdd vdd high sky130_fd_sc_hd__buf_4
XBLOW low_d 0 0 vdd vdd low sky130_fd_sc_hd__buf_4

* Hold one cell with its wordline low and its bitlines precharged
XBWL high_d 0 0 vdd vdd wl sky130_fd_sc_hd__inv_2
XPRE bl blb low vdd_cell 0 precharge
XCELL bl blb wl vdd_cell 0 bitcell
CWBL bl 0 44f
CWBLB blb 0 44f
.ic v(xcell.q)={vdd} v(xcell.qb)=0

* Hold one slice in standby with the tails off and every wordline low
XBIAS low vbn vdd_bias 0 bias
XDEC low low low low low wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd_decoder 0 row_decoder
XSLICE wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 low high low low high low low low vbn low low high dout sl slb vdd_slice 0 slice
XLOAD dout 0 0 vdd vdd dout_load sky130_fd_sc_hd__buf_4
CWDOUT dout 0 20f

* Store a checkerboard and a 0 in the output latch
.ic v(xslice.xcol0_r0.q)={vdd} v(xslice.xcol0_r0.qb)=0 v(xslice.xcol1_r0.q)=0 v(xslice.xcol1_r0.qb)={vdd}
.ic v(xslice.xcol0_r1.q)=0 v(xslice.xcol0_r1.qb)={vdd} v(xslice.xcol1_r1.q)={vdd} v(xslice.xcol1_r1.qb)=0
.ic v(xslice.xcol0_r2.q)={vdd} v(xslice.xcol0_r2.qb)=0 v(xslice.xcol1_r2.q)=0 v(xslice.xcol1_r2.qb)={vdd}
.ic v(xslice.xcol0_r3.q)=0 v(xslice.xcol0_r3.qb)={vdd} v(xslice.xcol1_r3.q)={vdd} v(xslice.xcol1_r3.qb)=0
.ic v(xslice.xcol0_r4.q)={vdd} v(xslice.xcol0_r4.qb)=0 v(xslice.xcol1_r4.q)=0 v(xslice.xcol1_r4.qb)={vdd}
.ic v(xslice.xcol0_r5.q)=0 v(xslice.xcol0_r5.qb)={vdd} v(xslice.xcol1_r5.q)={vdd} v(xslice.xcol1_r5.qb)=0
.ic v(xslice.xcol0_r6.q)={vdd} v(xslice.xcol0_r6.qb)=0 v(xslice.xcol1_r6.q)=0 v(xslice.xcol1_r6.qb)={vdd}
.ic v(xslice.xcol0_r7.q)=0 v(xslice.xcol0_r7.qb)={vdd} v(xslice.xcol1_r7.q)={vdd} v(xslice.xcol1_r7.qb)=0
.ic v(xslice.xcol0_r8.q)={vdd} v(xslice.xcol0_r8.qb)=0 v(xslice.xcol1_r8.q)=0 v(xslice.xcol1_r8.qb)={vdd}
.ic v(xslice.xcol0_r9.q)=0 v(xslice.xcol0_r9.qb)={vdd} v(xslice.xcol1_r9.q)={vdd} v(xslice.xcol1_r9.qb)=0
.ic v(xslice.xcol0_r10.q)={vdd} v(xslice.xcol0_r10.qb)=0 v(xslice.xcol1_r10.q)=0 v(xslice.xcol1_r10.qb)={vdd}
.ic v(xslice.xcol0_r11.q)=0 v(xslice.xcol0_r11.qb)={vdd} v(xslice.xcol1_r11.q)={vdd} v(xslice.xcol1_r11.qb)=0
.ic v(xslice.xcol0_r12.q)={vdd} v(xslice.xcol0_r12.qb)=0 v(xslice.xcol1_r12.q)=0 v(xslice.xcol1_r12.qb)={vdd}
.ic v(xslice.xcol0_r13.q)=0 v(xslice.xcol0_r13.qb)={vdd} v(xslice.xcol1_r13.q)={vdd} v(xslice.xcol1_r13.qb)=0
.ic v(xslice.xcol0_r14.q)={vdd} v(xslice.xcol0_r14.qb)=0 v(xslice.xcol1_r14.q)=0 v(xslice.xcol1_r14.qb)={vdd}
.ic v(xslice.xcol0_r15.q)=0 v(xslice.xcol0_r15.qb)={vdd} v(xslice.xcol1_r15.q)={vdd} v(xslice.xcol1_r15.qb)=0
.ic v(xslice.xsense.xlatch.q)=0 v(xslice.xsense.xlatch.qb)={vdd}

.control
save i(Vcell) i(Vslice) i(Vdecoder) i(Vbias) v(xcell.q) v(xcell.qb) v(xslice.xsense.xlatch.q) v(xslice.xsense.xlatch.qb) v(xslice.xcol0_r0.q) v(xslice.xcol0_r0.qb) v(xslice.xcol1_r0.q) v(xslice.xcol1_r0.qb) v(xslice.xcol0_r1.q) v(xslice.xcol0_r1.qb) v(xslice.xcol1_r1.q) v(xslice.xcol1_r1.qb) v(xslice.xcol0_r2.q) v(xslice.xcol0_r2.qb) v(xslice.xcol1_r2.q) v(xslice.xcol1_r2.qb) v(xslice.xcol0_r3.q) v(xslice.xcol0_r3.qb) v(xslice.xcol1_r3.q) v(xslice.xcol1_r3.qb) v(xslice.xcol0_r4.q) v(xslice.xcol0_r4.qb) v(xslice.xcol1_r4.q) v(xslice.xcol1_r4.qb) v(xslice.xcol0_r5.q) v(xslice.xcol0_r5.qb) v(xslice.xcol1_r5.q) v(xslice.xcol1_r5.qb) v(xslice.xcol0_r6.q) v(xslice.xcol0_r6.qb) v(xslice.xcol1_r6.q) v(xslice.xcol1_r6.qb) v(xslice.xcol0_r7.q) v(xslice.xcol0_r7.qb) v(xslice.xcol1_r7.q) v(xslice.xcol1_r7.qb) v(xslice.xcol0_r8.q) v(xslice.xcol0_r8.qb) v(xslice.xcol1_r8.q) v(xslice.xcol1_r8.qb) v(xslice.xcol0_r9.q) v(xslice.xcol0_r9.qb) v(xslice.xcol1_r9.q) v(xslice.xcol1_r9.qb) v(xslice.xcol0_r10.q) v(xslice.xcol0_r10.qb) v(xslice.xcol1_r10.q) v(xslice.xcol1_r10.qb) v(xslice.xcol0_r11.q) v(xslice.xcol0_r11.qb) v(xslice.xcol1_r11.q) v(xslice.xcol1_r11.qb) v(xslice.xcol0_r12.q) v(xslice.xcol0_r12.qb) v(xslice.xcol1_r12.q) v(xslice.xcol1_r12.qb) v(xslice.xcol0_r13.q) v(xslice.xcol0_r13.qb) v(xslice.xcol1_r13.q) v(xslice.xcol1_r13.qb) v(xslice.xcol0_r14.q) v(xslice.xcol0_r14.qb) v(xslice.xcol1_r14.q) v(xslice.xcol1_r14.qb) v(xslice.xcol0_r15.q) v(xslice.xcol0_r15.qb) v(xslice.xcol1_r15.q) v(xslice.xcol1_r15.qb)
tran 50p 20n

* Check that no cell or latch sits near its metastable point when averaging starts
let smallest = abs(v(xcell.q) - v(xcell.qb))
let smallest = min(smallest, abs(v(xslice.xsense.xlatch.q) - v(xslice.xsense.xlatch.qb)))
let smallest = min(smallest, abs(v(xslice.xcol0_r0.q) - v(xslice.xcol0_r0.qb)))
let smallest = min(smallest, abs(v(xslice.xcol1_r0.q) - v(xslice.xcol1_r0.qb)))
let smallest = min(smallest, abs(v(xslice.xcol0_r1.q) - v(xslice.xcol0_r1.qb)))
let smallest = min(smallest, abs(v(xslice.xcol1_r1.q) - v(xslice.xcol1_r1.qb)))
let smallest = min(smallest, abs(v(xslice.xcol0_r2.q) - v(xslice.xcol0_r2.qb)))
let smallest = min(smallest, abs(v(xslice.xcol1_r2.q) - v(xslice.xcol1_r2.qb)))
let smallest = min(smallest, abs(v(xslice.xcol0_r3.q) - v(xslice.xcol0_r3.qb)))
let smallest = min(smallest, abs(v(xslice.xcol1_r3.q) - v(xslice.xcol1_r3.qb)))
let smallest = min(smallest, abs(v(xslice.xcol0_r4.q) - v(xslice.xcol0_r4.qb)))
let smallest = min(smallest, abs(v(xslice.xcol1_r4.q) - v(xslice.xcol1_r4.qb)))
let smallest = min(smallest, abs(v(xslice.xcol0_r5.q) - v(xslice.xcol0_r5.qb)))
let smallest = min(smallest, abs(v(xslice.xcol1_r5.q) - v(xslice.xcol1_r5.qb)))
let smallest = min(smallest, abs(v(xslice.xcol0_r6.q) - v(xslice.xcol0_r6.qb)))
let smallest = min(smallest, abs(v(xslice.xcol1_r6.q) - v(xslice.xcol1_r6.qb)))
let smallest = min(smallest, abs(v(xslice.xcol0_r7.q) - v(xslice.xcol0_r7.qb)))
let smallest = min(smallest, abs(v(xslice.xcol1_r7.q) - v(xslice.xcol1_r7.qb)))
let smallest = min(smallest, abs(v(xslice.xcol0_r8.q) - v(xslice.xcol0_r8.qb)))
let smallest = min(smallest, abs(v(xslice.xcol1_r8.q) - v(xslice.xcol1_r8.qb)))
let smallest = min(smallest, abs(v(xslice.xcol0_r9.q) - v(xslice.xcol0_r9.qb)))
let smallest = min(smallest, abs(v(xslice.xcol1_r9.q) - v(xslice.xcol1_r9.qb)))
let smallest = min(smallest, abs(v(xslice.xcol0_r10.q) - v(xslice.xcol0_r10.qb)))
let smallest = min(smallest, abs(v(xslice.xcol1_r10.q) - v(xslice.xcol1_r10.qb)))
let smallest = min(smallest, abs(v(xslice.xcol0_r11.q) - v(xslice.xcol0_r11.qb)))
let smallest = min(smallest, abs(v(xslice.xcol1_r11.q) - v(xslice.xcol1_r11.qb)))
let smallest = min(smallest, abs(v(xslice.xcol0_r12.q) - v(xslice.xcol0_r12.qb)))
let smallest = min(smallest, abs(v(xslice.xcol1_r12.q) - v(xslice.xcol1_r12.qb)))
let smallest = min(smallest, abs(v(xslice.xcol0_r13.q) - v(xslice.xcol0_r13.qb)))
let smallest = min(smallest, abs(v(xslice.xcol1_r13.q) - v(xslice.xcol1_r13.qb)))
let smallest = min(smallest, abs(v(xslice.xcol0_r14.q) - v(xslice.xcol0_r14.qb)))
let smallest = min(smallest, abs(v(xslice.xcol1_r14.q) - v(xslice.xcol1_r14.qb)))
let smallest = min(smallest, abs(v(xslice.xcol0_r15.q) - v(xslice.xcol0_r15.qb)))
let smallest = min(smallest, abs(v(xslice.xcol1_r15.q) - v(xslice.xcol1_r15.qb)))
meas tran split_start find smallest at=10n
let cell_split_mv = 1000 * split_start
echo "cell_split_mv = $&cell_split_mv"

* Average each supply current over the second half
meas tran cell_current avg i(Vcell) from=10n to=20n
meas tran slice_current avg i(Vslice) from=10n to=20n
meas tran decoder_current avg i(Vdecoder) from=10n to=20n
meas tran bias_current avg i(Vbias) from=10n to=20n
let cell_na = -1e9 * cell_current
let slice_na = -1e9 * slice_current
let decoder_na = -1e9 * decoder_current
let bias_na = -1e9 * bias_current

* Print the currents only when every storage node sits outside 0.2 to 0.8 VDD
let split_needed = 0.6 * $&supply
if split_start ge split_needed
  echo "cell_na = $&cell_na"
  echo "slice_na = $&slice_na"
  echo "decoder_na = $&decoder_na"
  echo "bias_na = $&bias_na"
else
  echo "leakage: a storage node sits between 0.2 and 0.8 VDD, so no current is printed"
end
.endc
.end
