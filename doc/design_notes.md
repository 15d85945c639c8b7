# Design notes

Each entry records a design failure found while building Nagmira, its cause and its fix.

## Whole-macro run too slow with a 20 ps print step

The first macro run at tt in fast mode had not finished after more than 7 minutes of CPU time and was stopped. ngspice caps its internal time step at the print step of `tran`, so the 1 us pattern forced at least 50,000 steps of the 13,000-equation matrix with the default sparse solver. The generated decks now use the KLU solver and a print step of 100 ps in fast mode and 400 ps in low-power mode, so both modes take the same number of print steps per clock period. The macro bench at tt then took 6 min 55 s in fast mode and 6 min 14 s in low-power mode, and read all 64 bits in both (`signoff sim signoff/nagmira.toml macro --corner tt --at mode=1`, and `--at mode=0`).

## Transistor-level sequencer wired with its buses reversed

The power and standby decks connected the synthesised sequencer with ADDR and DIN most significant bit first, the order of the d_cosim vectors, while the subcircuit written from the synthesis lists its bus pins least significant bit first. Every access would have gone to a mirrored address with mirrored data. It was found by reading the generated deck against the subcircuit line before the first power run. The deck generator now writes the subcircuit's connections in the subcircuit's own order.

## Sizer tables taken at one width

The first sizer read gm/ID tables swept at a single width of 4 um. The kit's models are binned in W, so a 0.98/0.15 series switch carried 36% more current in the tables than in a direct ngspice operating point of the same device, and a 2.23/1.0 tail leg about 3% more. The tables now sweep W as well, and the sizer looks devices up at their own width. The reference resistor model also gained the kit's poly width correction, without which I_REF was 3% off at ss and ff. The resized switches are 1.315/0.15 and the legs 2.255/1.0.

## Reference diode no longer a copy of the tail legs

After the resizing above, the reference diode and its switch in the bias block still had the old leg geometry, so the copy ratio was no longer exact. The sizer now reads the bias block and exits non-zero when its reference devices differ from a tail leg. The bias block was updated to the new leg and switch sizes.

## SR latch hysteresis in the sense offset

The first 32-sample offset run at tt in fast mode gave a sigma of 4.93 mV. In each NAND gate of the SR latch the transistor gated by the StrongARM output sat next to the output node, so the load on OUTA and OUTB depended on the stored bit, and the nominal offset was -3.56 mV with Q at 1 and +3.56 mV with Q at 0. The start state of each run landed at random and added to the spread. The transistor gated by OUTA or OUTB now sits at VSS in each NAND stack, and the nominal offset is 0.34 mV in either state. The cross-coupled NMOS of the latch also grew from 1/0.15 to 2/0.3, because at 1/0.15 its 29 mV pair sigma added 2.0 mV at the preamp input. The 32-sample sigma at tt is then 3.14 mV in fast mode and 2.78 mV in low-power mode (`signoff sim signoff/nagmira.toml offset --corner tt --at mode=1 --samples 32`, and `--at mode=0`).

## Standby current over the stretch row at ff

The standby bench at ff, 1.98 V, 85 C gave 1.56 uA against the specification's 1 uA (`signoff sim signoff/nagmira.toml standby --corner ff`). The leakage bench (`signoff sim signoff/nagmira.toml leakage --corner ff`) put 170 nA of each slice's 180 nA in off PMOS devices at L 0.15 in the SR latch and the DOUT driver, and another 94 nA in the bias block's reference switch. A DC operating point of one off pfet_01v8 of 0.84 um at ff, 1.98 V and 85 C, simulated in a separate deck outside the benches, gave 37 nA at L 0.15 and 3.5 pA at L 0.25. These devices now have L 0.25, the SR latch's pull-ups gated by the StrongARM outputs are twice as wide to keep their edge, and the reference switch is 4/0.25. The slice then leaks 10.5 nA (`signoff sim signoff/nagmira.toml leakage --corner ff`) and the macro 0.113 uA (`signoff sim signoff/nagmira.toml standby --corner ff`). The sense delay at ss in fast mode rose from 0.61 ns to 0.79 ns (`signoff sim signoff/nagmira.toml sense --corner ss --at mode=1`), within the 1.2 ns limit.
