.subckt pullup PG PGL PAD VDDIO VSSIO
* VSSIO: the pad's stack ground, on the P+ ring outside the well (latch-up)
* six segments of 36 um; gates chained by 2 kohm so they turn on in order
* the gate resistors lie in the segments' n-well: their body is VDDIO
* PG load: the sink's current and the PMOS threshold set the rise's delay, both slower when
* cold, so it tracks the starved fall's delay at ss_hot and ss_cold alike
XCPG VDDIO PG sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XP1 PAD PG VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=36 l=0.5 nf=4 ad=10.44 as=10.44 pd=74.32 ps=74.32
XR1 PG G2 VDDIO sky130_fd_pr__res_high_po w=0.35 l=2
XP2 PAD G2 VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=36 l=0.5 nf=4 ad=10.44 as=10.44 pd=74.32 ps=74.32
XR2 G2 G3 VDDIO sky130_fd_pr__res_high_po w=0.35 l=2
XP3 PAD G3 VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=36 l=0.5 nf=4 ad=10.44 as=10.44 pd=74.32 ps=74.32
XR3 G3 G4 VDDIO sky130_fd_pr__res_high_po w=0.35 l=2
XP4 PAD G4 VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=36 l=0.5 nf=4 ad=10.44 as=10.44 pd=74.32 ps=74.32
XR4 G4 G5 VDDIO sky130_fd_pr__res_high_po w=0.35 l=2
XP5 PAD G5 VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=36 l=0.5 nf=4 ad=10.44 as=10.44 pd=74.32 ps=74.32
XR5 G5 PGL VDDIO sky130_fd_pr__res_high_po w=0.35 l=2
* last segment: its gate PGL is sensed by the interlock
XP6 PAD PGL VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=36 l=0.5 nf=4 ad=10.44 as=10.44 pd=74.32 ps=74.32
.ends
