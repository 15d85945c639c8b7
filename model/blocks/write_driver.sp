Current of the write driver against the sense-line voltage
.include @HEADER@
.include @NETLIST@
.option num_threads=1
.csparam supply={vdd}

* Enable the write of a 0, which pulls SL
Vdd vdd 0 {vdd}
Vwde wde 0 {vdd}
Vdq dq 0 0
Vslb slb 0 {vdd}
Vsl sl 0 {vdd}
Xwrite sl slb wde dq vdd 0 write_driver

.control
let top = $&supply
let step = $&supply / 72
dc vsl 0 $&top $&step
let iwrite = -i(vsl)
set wr_singlescale
set wr_vecnames
wrdata @OUT@ v(sl) iwrite
.endc
.end
