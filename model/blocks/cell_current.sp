Read current of the bitcell against the bitline and wordline voltages
.include @HEADER@
.include @NETLIST@
.option num_threads=1
.csparam supply={vdd}

* Hold the supply and the far bitline at VDD
Vdd vdd 0 {vdd}
Vblb blb 0 {vdd}

* Sweep the near bitline and the wordline
Vbl bl 0 {vdd}
Vwl wl 0 {vdd}
Xcell bl blb wl vdd 0 bitcell

* Store 0 on the swept side, Q being on the BL side
.nodeset v(xcell.q)=0 v(xcell.qb)={vdd}

.control
* Reach above VDD, where the precharge release kicks the bitlines
let top = 1.1 * $&supply
let bl_step = $&supply / 60
let wl_step = $&supply / 36
dc vbl 0 $&top $&bl_step vwl 0 $&supply $&wl_step
let icell = -i(vbl)
set wr_singlescale
set wr_vecnames
wrdata @OUT@ v(bl) v(wl) icell v(xcell.q) v(xcell.qb)
.endc
.end
