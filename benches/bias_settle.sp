Settling of the tail bias line after wake-up
.option num_threads=1
.include $ROOT/ip/sense_amp.spice

Vdd vdd 0 {vdd}
.csparam supply={vdd}

* Set the wake-up edge and the run length
.param wake=10n
.param edge=0.1n
.param stop=1u
.csparam wake={wake}
.csparam stop={stop}

* Raise TAIL_ON, and FAST in fast mode, from standby through a flop's output impedance into kit buffers
Vtail tail_source 0 pwl(0 0 {wake} 0 {wake+edge} {vdd})
Vfast fast_source 0 pwl(0 0 {wake} 0 {wake+edge} {vdd*mode})
Vfastn fast_n_source 0 pwl(0 {vdd} {wake} {vdd} {wake+edge} {vdd*(1-mode)})
Rtail tail_source tail_in 200
Rfast fast_source fast_in 200
Rfastn fast_n_source fast_n_in 200
Ctail tail_in 0 5f
Cfast fast_in 0 5f
Cfastn fast_n_in 0 5f
Xbtail tail_in 0 0 vdd vdd tail_on sky130_fd_sc_hd__buf_4
Xbfast fast_in 0 0 vdd vdd fast sky130_fd_sc_hd__buf_4
Xbfastn fast_n_in 0 0 vdd vdd fast_n sky130_fd_sc_hd__buf_4
Ctail_wire tail_on 0 40f
Cfast_wire fast 0 40f
Cfastn_wire fast_n 0 40f

* Hold precharge on and SAE off through kit buffers, as during the wake-up count
Vlow low_in 0 0
Xbpre low_in 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_16
Xbsae low_in 0 0 vdd vdd sae sky130_fd_sc_hd__buf_16
Cpre_wire pre_n 0 60f
Csae_wire sae 0 40f

* Place the bias block and the VBN wire across eight slices
* The metal line's resistance, under 100 ohm, is negligible against VBN's source impedance of about 9 kohm
Xbias tail_on vbn vdd 0 bias
Cvbn_wire vbn 0 60f

* Load VBN with the eight slices' sense amplifiers, four tail legs each
* Each sense line also carries its mux, write driver and wire, about 15 fF
Xsense0 sl0 slb0 pre_n sae vbn tail_on fast fast_n dout0 vdd 0 sense_amp
Xsense1 sl1 slb1 pre_n sae vbn tail_on fast fast_n dout1 vdd 0 sense_amp
Xsense2 sl2 slb2 pre_n sae vbn tail_on fast fast_n dout2 vdd 0 sense_amp
Xsense3 sl3 slb3 pre_n sae vbn tail_on fast fast_n dout3 vdd 0 sense_amp
Xsense4 sl4 slb4 pre_n sae vbn tail_on fast fast_n dout4 vdd 0 sense_amp
Xsense5 sl5 slb5 pre_n sae vbn tail_on fast fast_n dout5 vdd 0 sense_amp
Xsense6 sl6 slb6 pre_n sae vbn tail_on fast fast_n dout6 vdd 0 sense_amp
Xsense7 sl7 slb7 pre_n sae vbn tail_on fast fast_n dout7 vdd 0 sense_amp
Csl0 sl0 0 15f
Cslb0 slb0 0 15f
Csl1 sl1 0 15f
Cslb1 slb1 0 15f
Csl2 sl2 0 15f
Cslb2 slb2 0 15f
Csl3 sl3 0 15f
Cslb3 slb3 0 15f
Csl4 sl4 0 15f
Cslb4 slb4 0 15f
Csl5 sl5 0 15f
Cslb5 slb5 0 15f
Csl6 sl6 0 15f
Cslb6 slb6 0 15f
Csl7 sl7 0 15f
Cslb7 slb7 0 15f

* Load each DOUT with a buf_4 input and its wire
Cdout0 dout0 0 22f
Cdout1 dout1 0 22f
Cdout2 dout2 0 22f
Cdout3 dout3 0 22f
Cdout4 dout4 0 22f
Cdout5 dout5 0 22f
Cdout6 dout6 0 22f
Cdout7 dout7 0 22f

.control
save v(vbn) v(tail_on)
let maxstep = 0.5n
tran 10p $&stop 0 $&maxstep
let half = supply / 2

* Take the final value at the end, and check that VBN no longer moves there
let check_time = stop - 300n
meas tran vbn_final find v(vbn) at=$&stop
meas tran vbn_check find v(vbn) at=$&check_time
let drift_mv = 1000 * abs(vbn_final - vbn_check)

* Measure from TAIL_ON at 50% until VBN stays within 2 mV of its final value
* 2 mV at gm/ID 10 is 2% of tail current, tighter than 1% of VBN (7 to 8 mV, about 8% of current)
let vbn_error = abs(v(vbn) - vbn_final)
meas tran tail_rise when v(tail_on)=half rise=1
meas tran settled when vbn_error=2m fall=last
let settle_ns = 1e9 * (settled - tail_rise)

* Report a figure far out of range when VBN still drifts at the end
if drift_mv > 0.2
  let settle_ns = 10000
end

* Report it too when VBN settles under 0.5 V, where no tail leg carries its current (708 to 810 mV over the corners)
if vbn_final < 0.5
  let settle_ns = 10000
end
let vbn_final_mv = 1000 * vbn_final
echo "settle_ns = $&settle_ns"
echo "vbn_final_mv = $&vbn_final_mv"
echo "drift_mv = $&drift_mv"
.endc
.end
