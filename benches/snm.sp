Read static noise margin of the bitcell
.option num_threads=1
.include $ROOT/ip/bitcell.spice
.csparam supply={vdd}

Vdd vdd 0 {vdd}

* Break the loop: both half-cells of one cell see the swept input under read bias
* Bitlines and wordline sit at VDD, so each access device pulls against its pull-down
Vsweep sweep 0 0
Rsweep sweep in 1k
XL vdd vdd in outl vdd 0 bitcell_half
XR vdd vdd in outr vdd 0 bitcell_half

.control
save v(outl) v(outr)
set wr_singlescale
set wr_vecnames
option numdgt=7

* Sweep and write the butterfly for the post script
dc Vsweep 0 $&supply 2m
wrdata butterfly.txt v(outl) v(outr)
.endc
.end
