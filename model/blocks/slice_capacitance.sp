Capacitance of the bitlines and sense lines of the slice by charge
.include @HEADER@
.include @NETLIST@
.option num_threads=1
.param mode=1
.param ramp=8n
.param top={vdd+0.1}
.csparam stop=62n

* Bias the sense amplifier as in a fast-mode read and keep the wordlines and the write off
Vdd vdd 0 {vdd}
Vlow low 0 0
Vsae sae 0 0
Vwde wde 0 0
Vdq dq 0 0
Vtail tail_on 0 {vdd}
Vfast fast 0 {vdd*mode}
Vfastn fast_n 0 {vdd*(1-mode)}
Xbias tail_on vbn vdd 0 bias

* Precharge, then release the bitlines
Vpre pre_n 0 pwl(0 0 1n 0 1.1n {vdd})

* Select no column up to 13 ns, column 0 up to 37 ns and column 1 after
Vcsel0 csel0 0 pwl(0 0 13n 0 13.1n {vdd} 37n {vdd} 37.1n 0)
Vcseln0 csel_n0 0 pwl(0 {vdd} 13n {vdd} 13.1n 0 37n 0 37.1n {vdd})
Vcsel1 csel1 0 pwl(0 0 37n 0 37.1n {vdd})
Vcseln1 csel_n1 0 pwl(0 {vdd} 37n {vdd} 37.1n 0)

* Ramp one sense line down and back while the other holds the top level
* Start 0.1 V above VDD, where the release of PRE_N leaves the lines before a read
* SL alone from 2 ns, SL with BL0 from 14 ns, SLB with BLB0 from 26 ns, SL with BL1 from 38 ns, SLB with BLB1 from 50 ns
Vsl sl 0 pwl(0 {top} 2n {top} {2n+ramp} 0 11n 0 12n {top} 14n {top} {14n+ramp} 0 23n 0 24n {top}
+ 38n {top} {38n+ramp} 0 47n 0 48n {top})
Vslb slb 0 pwl(0 {top} 26n {top} {26n+ramp} 0 35n 0 36n {top} 50n {top} {50n+ramp} 0 59n 0 60n {top})

Xslice low low low low low low low low low low low low low low low low
+ pre_n csel0 csel1 csel_n0 csel_n1 wde dq sae vbn tail_on fast fast_n dout sl slb vdd 0 slice

.control
tran 10p $&stop 0 50p
let isl = -i(vsl)
let islb = -i(vslb)
set wr_singlescale
set wr_vecnames
wrdata @OUT@ v(sl) v(slb) isl islb v(xslice.bl0) v(xslice.blb0) v(xslice.bl1) v(xslice.blb1)
.endc
.end
