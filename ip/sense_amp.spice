* Nagmira sense amplifier
.subckt sense_amp SL SLB PRE_N SAE VBN TAIL_ON FAST FAST_N DOUT VDD VSS
XPRESL SL PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sense-line precharge, slow on purpose because the pair's gate-drain charge lifts the preamp outputs as the lines rise, the bitline precharge restores the rest through the mux
XPRESLB SLB PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XPRESL
XEQUAL SL PRE_N SLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equalizer, removes the precharge devices' mismatch, slow like XPRESL
XCLAMPP OUTP PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ holds OUTP at VDD in precharge, where the latch's reset and the rising sense lines lifted it 0.9 V over VDD at ff, 6 um leaves 35 mV
XCLAMPN OUTN PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as XCLAMPP
XPREAMP SL SLB OUTP OUTN VBN TAIL_ON FAST FAST_N VDD VSS preamp
XLATCH OUTP OUTN SAE DOUT VDD VSS latch
.ends sense_amp
