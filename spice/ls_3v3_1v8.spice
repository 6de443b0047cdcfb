.subckt ls_3v3_1v8 A Y VCCD VSSD
* PULL-DOWN FROM A, HALF LATCH
* Only 1.8 V PMOS pull N up, so N is high and Y low with A low at any VCCD: a thick PMOS
* whose gate sees only VCCD would not turn on below about 1.1 V.
XMNA N A VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ beats both pull-ups; long for low leakage while A is low
* Low-threshold pull-ups: a standard 1.8 V PMOS at w=0.42 passes only pA at 0.5 V, no more than
* XMNA's leakage, and N would hang at mid-rail on a slow VCCD ramp.
XMPW1 NW VSSD VCCD VCCD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always on, weak: sets N whatever the latch held
XMPW2 N VSSD NW VCCD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPL N P VCCD VCCD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch, off while A is high

* RAMP COUPLING
* On a fast VCCD ramp (1.8 V in 50 ns) XMPW cannot lift N in time and Y followed VCCD up;
* gate capacitors tie each node to the rail it must hold while A is low.
XCN VCCD N VCCD VCCD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCP VSSD P VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCQ VCCD Q VCCD VCCD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCY VSSD Y VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INVERTERS
* Low-threshold devices: Y, left charged while the core was lost, must be pulled low as VCCD
* returns from about 0.5 V, where standard devices at ss_cold are still off. The first inverter
* is NMOS-strong: at a low VCCD the weak pull-up lifts N only part-way.
XMP1 P N VCCD VCCD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1 P N VSSD VSSD sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 Q P VCCD VCCD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2 Q P VSSD VSSD sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP3 Y Q VCCD VCCD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN3 Y Q VSSD VSSD sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends ls_3v3_1v8
