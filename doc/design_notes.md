# Design notes

Each entry records a design failure found while building Nagmira, its cause and its fix.

## Whole-macro run too slow with a 20 ps print step

The first macro run at tt in fast mode had not finished after more than 7 minutes of CPU time and was stopped. ngspice caps its internal time step at the print step of `tran`, so the 1 us pattern forced at least 50,000 steps of a matrix of about 13,000 equations, the plan's estimate, with the default sparse solver. The generated decks now use the KLU solver and a print step of 100 ps in fast mode and 400 ps in low-power mode, so both modes take the same number of print steps per clock period. The macro bench at tt then took 6 min 55 s in fast mode and 6 min 14 s in low-power mode, and read all 64 bits in both (`signoff sim signoff/nagmira.toml macro --corner tt --at mode=1`, and `--at mode=0`, on the circuit before the latch changes below).

## Transistor-level sequencer wired with its buses reversed

The power and standby decks connected the synthesised sequencer with ADDR and DIN most significant bit first, the order of the d_cosim vectors, while the subcircuit written from the synthesis lists its bus pins least significant bit first. Every access would have gone to a mirrored address with mirrored data. It was found by reading the generated deck against the subcircuit line before the first power run. The deck generator now writes the subcircuit's connections in the subcircuit's own order.

## Sizer tables taken at one width

The first sizer read gm/ID tables swept at a single width of 4 um. The kit's models are binned in W, so a 0.98/0.15 series switch carried 36% more current in the tables than in an ngspice operating point of the same device, and a 2.23/1.0 tail leg about 3% more. That comparison was made in a scratch deck that is not kept, and test_table_against_operating_point in tests/test_sizer.py now holds table points to direct operating points. The tables now sweep W as well, and the sizer looks devices up at their own width. The reference resistor model also gained the kit's poly width correction, without which I_REF was 3% off at ss and ff in the same scratch comparison. The switches are now 1.310/0.15 and the legs 2.255/1.0 (doc/sizer_fast.txt, made by `make size-commit`).

## Reference diode no longer a copy of the tail legs

After the resizing above, the reference diode and its switch in the bias block still had the old leg geometry, so the copy ratio was no longer exact. The sizer now reads the bias block and exits non-zero when its reference devices differ from a tail leg. The bias block was updated to the new leg and switch sizes.

## SR latch hysteresis in the sense offset

The first 32-sample offset run at tt in fast mode gave a sigma of 4.93 mV (`signoff sim signoff/nagmira.toml offset --corner tt --at mode=1 --samples 32` on the first latch). In each NAND gate of the SR latch the transistor gated by the StrongARM output sat next to the output node, so the load on OUTA and OUTB depended on the stored bit. Runs of the offset bench without mismatch, with the SR latch forced to each state, gave -3.56 mV with Q at 1 and +3.56 mV with Q at 0, and the start state of each sample added to the spread. The transistor gated by OUTA or OUTB now sits at VSS in each NAND stack. The bench starts every step from a stored 0, and without mismatch it now reads -0.34 mV (`signoff sim signoff/nagmira.toml offset --corner tt --at mode=1 --samples 0`). The cross-coupled NMOS of the latch also grew from 1/0.15 to 2/0.3. A scratch copy of the offset bench with a 10 mV source in series with one gate put the share of the 1/0.15 pair at 2.0 mV at the preamp input. The sign-off run in `.ci/run` now gives sigmas of 3.14 mV in fast mode and 2.79 mV in low-power mode over 32 samples at tt.

## Standby current over the stretch row at ff

The standby bench at ff, 1.98 V, 85 C gave 1.56 uA against the specification's 1 uA (`signoff sim signoff/nagmira.toml standby --corner ff`). The leakage bench (`signoff sim signoff/nagmira.toml leakage --corner ff`) put 170 nA of each slice's 180 nA in off PMOS devices at L 0.15 in the SR latch and the DOUT driver, and another 94 nA in the bias block's reference switch. A DC operating point of one off pfet_01v8 of 0.84 um at ff, 1.98 V and 85 C, simulated in a separate deck outside the benches, gave 37 nA at L 0.15 and 3.5 pA at L 0.25. These devices now have L 0.25, the SR latch's pull-ups gated by the StrongARM outputs are twice as wide to keep their edge, and the reference switch is 4/0.25. The slice then leaks 10.5 nA (`signoff sim signoff/nagmira.toml leakage --corner ff`) and the macro 0.113 uA (`signoff sim signoff/nagmira.toml standby --corner ff`). The sense delay at ss in fast mode rose from 0.61 ns to 0.79 ns (`signoff sim signoff/nagmira.toml sense --corner ss --at mode=1`), within the 1.2 ns limit.

## Decks that did not run

Several decks stopped in ngspice before printing a figure. The split, write and leakage decks used the slice without including the sense amplifier and slice files, and the SNM deck named a half cell that signoff does not supply, so each now includes the files above its listed cells. The standby deck set its averaging window from the stop time, a `.csparam` that a later `.csparam` expression cannot read, so the generator now writes the number. The bias settling deck read a mode parameter that its row did not set, so `signoff run` gave no value although `signoff sim ... --at mode=1` did. The row bias_settling now runs in both modes.

## Write margin taken after the flip

The write bench took the driven level at the end of cycle 1, after the cell had flipped and the driver carried no current, so it read about 0 V whatever the driver was. Taken at the flip, while the driver still sinks the cell's pull-up current, SL stood 34 to 36 mV up at fs and the margin fell to 19.9% in the worse of two samples (`signoff sim signoff/nagmira.toml write --corner fs --samples 2`, with the 2.0/0.15 stack). The four devices of the driver's stacks are now 4.0/0.15. The same run then gave SL at 17 to 19 mV and a margin of 20.9% in the worse sample. The 2.0/0.15 run is also the run at half the stack's width, and it shows the margin falling by 1.0% of VDD.

## Preamp outputs above VDD at every read

The split bench at ff put OUTP at 2.87 V, 0.89 V over VDD, at the start of cycle 0 (`signoff sim signoff/nagmira.toml split`). Two causes add there. SAE falls at the same edge as PRE_N, and the latch's reset pulls its internal nodes up while its tail is off, so the channel charge of the latch's input pair lifts its gates, which are the preamp outputs behind 20 kohm. The rising sense line also couples into its pair's drain. Two PMOS gated by PRE_N now hold OUTP and OUTN at VDD in precharge. At 1.0/0.15 they left 248 mV of overshoot at ff and at 3.0/0.15 they left 93 mV. At 6.0/0.15 they left 43 mV at ff. The sense-line precharge devices and equalizer were then made slow (0.42/0.5), which brought the worst corner to 37.5 mV at fs and 35.3 mV at ff. The peak then sits at the rise of PRE_N, where the clamps' own gate charge lifts the outputs. The kit's buf_16 on PRE_N overshoots by about 50 mV at ff in the same run, and the split bench now prints both figures (row preamp_overshoot).

## Latch term of the sizer's offset budget

The sizer counted only the latch's input pair, and predicted 2.75 mV at tt in fast mode against 3.14 mV measured over 32 samples. Referring each cross-coupled pair to the latch input by its gm/ID alone, at the latch's metastable point, predicted 4.46 mV and rejected the design, because the 1.0/0.15 PMOS pair of 21.4 mV then counts in full. The cross-coupled pairs only take part once the latch outputs have fallen by a PMOS threshold, after the input pair has integrated the input, so the sizer now divides their terms by that integration gain, gm/ID of the input device times the PMOS threshold. It predicts 2.85 mV at tt in fast mode (doc/sizer_fast.txt, made by `make size-commit`).
