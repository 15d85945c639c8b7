* Nagmira sense amplifier
.subckt sense_amp SL SLB PRE_N SAE VBN TAIL_ON FAST FAST_N DOUT VDD VSS
XPRESL SL PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sense-line precharge, restores a full-rail line in well under a cycle
XPRESLB SLB PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sense-line precharge
XEQUAL SL PRE_N SLB VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equalizer, removes the precharge devices' mismatch
XPREAMP SL SLB OUTP OUTN VBN TAIL_ON FAST FAST_N VDD VSS preamp
XLATCH OUTP OUTN SAE DOUT VDD VSS latch
CSL SL VSS 3f $ wire estimate
CSLB SLB VSS 3f $ wire estimate
CDOUT DOUT VSS 2f $ wire estimate
.ends sense_amp
