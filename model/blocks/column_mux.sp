Current of the column mux against the bitline and sense-line voltages
.include @HEADER@
.include @NETLIST@
.option num_threads=1
.csparam supply={vdd}

* Select column 0, its PMOS gates at VSS and its NMOS gates at VDD
Vdd vdd 0 {vdd}
Vcsel0 csel0 0 {vdd}
Vcsel1 csel1 0 0
Vcseln0 csel_n0 0 0
Vcseln1 csel_n1 0 {vdd}

* Sweep BL0 against SL, column 1 and the complement lines held with SL
Vbl bl0 0 {vdd}
Vsl sl 0 {vdd}
Vblb blb0 0 {vdd}
Vslb slb 0 {vdd}
Ebl1 bl1 0 sl 0 1
Eblb1 blb1 0 sl 0 1
Xmux bl0 blb0 bl1 blb1 sl slb csel0 csel1 csel_n0 csel_n1 vdd 0 column_mux

.control
* Reach above VDD, where the release of PRE_N leaves the lines
let top = 1.1 * $&supply
let bl_step = top / 44
let sl_step = top / 22
dc vbl 0 $&top $&bl_step vsl 0 $&top $&sl_step
let imux = -i(vbl)
set wr_singlescale
set wr_vecnames
wrdata @OUT@ v(bl0) v(sl) imux
.endc
.end
