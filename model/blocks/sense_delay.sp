Sense delay of the slice against the input split, both columns off
.include @HEADER@
.include @NETLIST@
.option num_threads=1
.param mode=@MODE@
.csparam stop={@STOP@}

* Access n reads split n, each access taking four cycles as in a read
* PRE_N is low in cycle 0, the split steps in at cycle 1 and SAE rises in the middle of cycle 2
Vdd vdd 0 {vdd}
Vpre pre_source 0 pwl(@PRE_PWL@)
Rpre pre_source pre_in 200
Cpre pre_in 0 5f
Vsae sae_source 0 pwl(@SAE_PWL@)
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

* Load the shared controls with the other seven slices and the wires, as the sense bench does
Cload_sae sae 0 90f
Cload_pre pre_n 0 130f

* Bias the tails with the bias block and the other slices' tail gates
Xbias tail_on vbn vdd 0 bias
Cload_vbn vbn 0 600f

* Apply each split through the column's source impedance, one line stepping down from VDD
Vsl sl_source 0 pwl(@SL_PWL@)
Vslb slb_source 0 pwl(@SLB_PWL@)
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

* Start the output latch at 0, so that the first split, positive, moves DOUT
.ic v(xslice.@LATCH_Q@)=@START_Q@ v(xslice.@LATCH_QB@)=@START_QB@

.control
save v(sae) v(dout) v(sl) v(slb)
tran 5p $&stop 0 @MAXSTEP@
set wr_singlescale
set wr_vecnames
wrdata @OUT@ v(sae) v(dout) v(sl) v(slb)
.endc
.end
