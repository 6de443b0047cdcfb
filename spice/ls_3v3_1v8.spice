.subckt ls_3v3_1v8 A Y VCCD VSSD
* PULL-DOWN FROM A, HALF LATCH
* Nothing but XRW and 1.8 V PMOS pull N up, so N is high and Y low with A low at any VCCD: a
* thick PMOS whose gate sees only VCCD would not turn on below about 1.1 V.
XMNA N A VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ beats XRW and XMPL; XRW holds N against its leakage
* Always-on pull-up: a resistor, because it has no threshold and its current falls only in
* proportion to VCCD. With A falling at VCCD = 0.9 V, a pair of l=8 LVT PMOS took Y down in
* 35-113 ns and one LVT PMOS l=4-5 in 16-18 ns at ss_cold (XMN1 trips at N = 0.6 V there).
* xhigh_po for a sixth of high_po's poly, so little capacitance at N.
XRW N VCCD VSSD sky130_fd_pr__res_xhigh_po w=0.35 l=54 $ about 400 kohm: 4.5 uA with A high (tt), N's RC about 3.5 ns with XMPY and XMNY on N
XMPL N P VCCD VCCD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch, off while A is high

* INVERTERS
* Low-threshold devices, so that the A-high state reads from a low VCCD and Y falls within a few
* ns at VCCD = 0.9 V. The first inverter is NMOS-strong, so P falls as soon as N passes XMN1's
* threshold.
XMP1 P N VCCD VCCD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l=0.5: rise 0.67 against 0.58 ns (ss_hot)
XMN1 P N VSSD VSSD sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ w=0.42 loads N less, yet fall 2.25 against 2.14 ns (tt)
XMP2 Q P VCCD VCCD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2 Q P VSSD VSSD sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT: Y = NOR(Q, N)
* With A high N = 0, XMPY is on and XMNY off, so Y = !Q. With A low XRW holds N at VCCD at every
* VCCD, so XMPY blocks Y's pull-up and XMNY pulls Y down whatever state Q and P kept through a
* loss of the core: Q driven below VSSD and P left charged let an output inverter of Q lift Y over
* VCCD/2 as VCCD returned (RDYH falling as VCCD reached 0 V, or a return in 500 ns).
* No ramp capacitors on P, Q or Y: Y's low no longer rests on Q following VCCD, and the gate
* capacitors of the inverter design slowed the rise (ss_cold: 0.75 against 0.51 ns).
XMPY YS N VCCD VCCD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on VCCD's side; w=1.68 loads N: fall 3.23 against 2.71 ns (ss_hot)
XMP3 Y Q YS VCCD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN3 Y Q VSSD VSSD sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pulls Y down once Q rises after A falls, beside XMNY
* Native NMOS: it conducts from N of about 0.2 V (1.2-4.4 uA at 0.3 V over the corners), so Y is
* pulled low before VCCD reaches 0.5 V even at ss_cold, where a charge of about 0.2 V left on Y by
* the A-high state and Y's coupling to VCCD (buffer input, PMOS wells) meet no LVT device still on:
* an LVT w=1 here left Y 0.34 V over VCCD/2 (ss_cold, 20 ns return). l=0.9, its longest bin,
* holds its leakage at N = 0 to 2-190 nA (ss_cold-tt) with A high, drawn from VCCD through XMP3
* and XMPY.
XMNY Y N VSSD VSSD sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ls_3v3_1v8
