Read static noise margin of the bitcell
.option num_threads=1
.csparam supply={vdd}

Vdd vdd 0 {vdd}

* Break the loop: each half-cell sees the same swept input under read bias
Vsweep sweep 0 0
Rsweep sweep in 1k $ source impedance of the sweep
XL vdd vdd in outl vdd 0 bitcell_half
XR vdd vdd in outr vdd 0 bitcell_half

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
dc Vsweep 0 $&supply 2m
wrdata butterfly.txt v(outl) v(outr)
.endc
.end
