Sense delay of the slice with 20 mV on the sense lines
.option num_threads=1
.include $ROOT/ip/sense_amp.spice
.include $ROOT/ip/slice.spice

Vdd vdd 0 {vdd}
.csparam supply={vdd}

* Set the access timing
* Access one reads a 0, access two a 1 and access three a 0, so DOUT rises in two and falls in three
.param cycle={mode > 0.5 ? 5n : 20n}
.param edge=0.1n
.param split=20m
.csparam cycle={cycle}

* Drive the clocked controls through a flop's output impedance into kit buffers
Vpre pre_source 0 pwl(0 0 {cycle} 0 {cycle+edge} {vdd} {4*cycle} {vdd} {4*cycle+edge} 0
+ {5*cycle} 0 {5*cycle+edge} {vdd} {8*cycle} {vdd} {8*cycle+edge} 0 {9*cycle} 0 {9*cycle+edge} {vdd})
Rpre pre_source pre_in 200
Cpre pre_in 0 5f
Vsae sae_source 0 pwl(0 0 {2.5*cycle} 0 {2.5*cycle+edge} {vdd} {4*cycle} {vdd} {4*cycle+edge} 0
+ {6.5*cycle} 0 {6.5*cycle+edge} {vdd} {8*cycle} {vdd} {8*cycle+edge} 0
+ {10.5*cycle} 0 {10.5*cycle+edge} {vdd} {12*cycle} {vdd} {12*cycle+edge} 0)
Rsae sae_source sae_in 200
Csae sae_in 0 5f
Xbpre pre_in 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_16
Xbsae sae_in 0 0 vdd vdd sae sky130_fd_sc_hd__buf_16

* Hold the static controls through kit buffers, both columns off and no write
Vhigh high_in 0 {vdd}
Vlow low_in 0 0
Vfast fast_in 0 {vdd*mode}
Vslow slow_in 0 {vdd*(1-mode)}
Xbwl low_in 0 0 vdd vdd wl_off sky130_fd_sc_hd__buf_4
Xbcsel0 low_in 0 0 vdd vdd csel0 sky130_fd_sc_hd__buf_8
Xbcsel1 low_in 0 0 vdd vdd csel1 sky130_fd_sc_hd__buf_8
Xbcseln0 high_in 0 0 vdd vdd csel_n0 sky130_fd_sc_hd__buf_8
Xbcseln1 high_in 0 0 vdd vdd csel_n1 sky130_fd_sc_hd__buf_8
Xbwde low_in 0 0 vdd vdd wde sky130_fd_sc_hd__buf_8
Xbdq low_in 0 0 vdd vdd dq sky130_fd_sc_hd__buf_2
Xbtail high_in 0 0 vdd vdd tail_on sky130_fd_sc_hd__buf_4
Xbfast fast_in 0 0 vdd vdd fast sky130_fd_sc_hd__buf_4
Xbfastn slow_in 0 0 vdd vdd fast_n sky130_fd_sc_hd__buf_4

* Load the shared controls with the other seven slices and the wires
* SAE sees seven latch clocks of about 7 fF and 40 fF of wire, PRE_N seven slices of about 10 fF and 60 fF
Cload_sae sae 0 90f
Cload_pre pre_n 0 130f

* Bias the tails with the bias block
* VBN carries the other seven slices' 28 tail gates of about 19 fF and 60 fF of wire
Xbias tail_on vbn vdd 0 bias
Cload_vbn vbn 0 600f

* Apply the split through the column's source impedance
* Keep the schematic's 55 fF bitline, more than the drawn one, behind 50 ohm of wire and 3.6 kohm of mux PMOS near VDD at tt
* Both lines rest at VDD in precharge, then one line steps down by the split
Vsl sl_source 0 pwl(0 {vdd} {cycle} {vdd} {cycle+edge} {vdd-split} {4*cycle} {vdd-split} {4*cycle+edge} {vdd}
+ {9*cycle} {vdd} {9*cycle+edge} {vdd-split} {12*cycle} {vdd-split})
Vslb slb_source 0 pwl(0 {vdd} {5*cycle} {vdd} {5*cycle+edge} {vdd-split} {8*cycle} {vdd-split} {8*cycle+edge} {vdd})
Rwire_sl sl_source bl_sl 50
Rwire_slb slb_source bl_slb 50
Cbl_sl bl_sl 0 55f
Cbl_slb bl_slb 0 55f
Rmux_sl bl_sl sl 3.6k
Rmux_slb bl_slb slb 3.6k

* Place the slice and load DOUT with a buf_4 input and its wire
Xslice wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ pre_n csel0 csel1 csel_n0 csel_n1 wde dq sae vbn tail_on fast fast_n dout sl slb vdd 0 slice
Xload dout 0 0 vdd vdd dout_buffered sky130_fd_sc_hd__buf_4
Cload_dout dout 0 20f

* Start the output latch at a 1, so that the first access must clear it
.ic v(xslice.xsense.xlatch.q)={vdd} v(xslice.xsense.xlatch.qb)=0

.control
save v(sae) v(dout) v(sl) v(slb) v(xslice.xsense.outp) v(xslice.xsense.outn)
let stop = 12 * cycle
let maxstep = cycle / 200
tran 5p $&stop 0 $&maxstep
let half = $&supply / 2
let low_level = 0.1 * $&supply
let high_level = 0.9 * $&supply

* Measure SAE to DOUT for the rising and the falling output
meas tran sae_one when v(sae)=half rise=2
meas tran sae_zero when v(sae)=half rise=3
meas tran dout_one when v(dout)=half rise=1 from=$&sae_one
meas tran dout_zero when v(dout)=half fall=1 from=$&sae_zero

* Read DOUT before each SAE and at the end of each access
let end_zero_first = 4 * cycle - 0.05 * cycle
let end_one = 8 * cycle - 0.05 * cycle
let end_zero = 12 * cycle - 0.05 * cycle
meas tran level_first find v(dout) at=$&end_zero_first
meas tran level_before_one find v(dout) at=$&sae_one
meas tran level_one find v(dout) at=$&end_one
meas tran level_before_zero find v(dout) at=$&sae_zero
meas tran level_zero find v(dout) at=$&end_zero

* Count wrong or unfinished decisions
let wrong = 0
if level_first > low_level
  let wrong = wrong + 1
end
if level_before_one > low_level
  let wrong = wrong + 1
end
if level_one < high_level
  let wrong = wrong + 1
end
if level_before_zero < high_level
  let wrong = wrong + 1
end
if level_zero > low_level
  let wrong = wrong + 1
end

* Report the worse sign, or a delay far out of range after a wrong decision
let delay_one_ns = 1e9 * (dout_one - sae_one)
let delay_zero_ns = 1e9 * (dout_zero - sae_zero)
let delay_ns = delay_one_ns
if delay_zero_ns > delay_ns
  let delay_ns = delay_zero_ns
end
if wrong > 0
  let delay_ns = 1000
end
echo "delay_ns = $&delay_ns"
echo "delay_one_ns = $&delay_one_ns"
echo "delay_zero_ns = $&delay_zero_ns"
echo "wrong_decisions = $&wrong"
.endc
.end
