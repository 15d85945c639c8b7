Current of the bitline precharge and of the sense-line precharge against the line voltage
.include @HEADER@
.include @NETLIST@
.option num_threads=1
.csparam supply={vdd}

* Turn both precharges on, the far line of each pair at VDD
Vdd vdd 0 {vdd}
Vpre pre_n 0 0
Vblb blb 0 {vdd}
Vslb slb 0 {vdd}
Xpre bl blb pre_n vdd 0 precharge

* Hold the sense amplifier's other inputs in standby, which carries no current into SL
Vsae sae 0 0
Vvbn vbn 0 0
Vtail tail_on 0 0
Vfast fast 0 0
Vfastn fast_n 0 {vdd}
Xsense sl slb pre_n sae vbn tail_on fast fast_n dout vdd 0 sense_amp

* Sweep the near line of each pair together
Vbl bl 0 {vdd}
Esl sl 0 bl 0 1

.control
let top = 1.1 * $&supply
let step = $&supply / 72
dc vbl 0 $&top $&step
let ipre = i(vbl)
let islpre = i(esl)
set wr_singlescale
set wr_vecnames
wrdata @OUT@ v(bl) ipre islpre
.endc
.end
