.subckt ls_3v3_1v8 A Y VCCD VSSD
* PULL-DOWN FROM A, HALF LATCH
* Nothing but XRW and 1.8 V PMOS pull N up, so N is high and Y low with A low at any VCCD: a
* thick PMOS whose gate sees only VCCD would not turn on below about 1.1 V.
XMNA N A VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ beats XRW and XMPL; XRW holds N against its leakage
* Always-on pull-up: a resistor, because it has no threshold and its current falls only in
* proportion to VCCD. With A falling at VCCD = 0.9 V, a pair of l=8 LVT PMOS took Y down in
* 35-113 ns and one LVT PMOS l=4-5 in 16-18 ns at ss_cold (XMN1 trips at N = 0.6 V there).
* xhigh_po for a sixth of high_po's poly, so little capacitance at N.
XRW N VCCD VSSD sky130_fd_pr__res_xhigh_po w=0.35 l=54 $ about 400 kohm: 4.5 uA with A high (tt), N's RC about 2 ns
XMPL N P VCCD VCCD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch, off while A is high

* RAMP COUPLING
* On a fast VCCD ramp (1.8 V in 50 ns) P and Y must hold VSSD and Q must follow VCCD while the
* first stages are still below threshold; gate capacitors tie each to its rail. N needs none:
* XRW lifts it with VCCD, and XCN's 9 fF would slow N's rise after A falls.
XCP VSSD P VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCQ VCCD Q VCCD VCCD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls Q below VSSD as VCCD collapses, yet without it Y rose to +0.01 V over VCCD/2 (ff_cold)
XCY VSSD Y VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INVERTERS
* Low-threshold devices: Y, left charged while the core was lost, must be pulled low as VCCD
* returns from about 0.5 V, where standard devices at ss_cold are still off. The first inverter
* is NMOS-strong, so P falls as soon as N passes XMN1's threshold.
XMP1 P N VCCD VCCD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ case D return, Y - VCCD/2: l=0.35 -0.044 V (ff_cold), l=1 -0.059 V (ss_cold, P left charged)
XMN1 P N VSSD VSSD sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 Q P VCCD VCCD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2 Q P VSSD VSSD sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP3 Y Q VCCD VCCD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN3 Y Q VSSD VSSD sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ w=1.68 loads Q: Y 0.04 V higher on the case D return (tt)
.ends ls_3v3_1v8
