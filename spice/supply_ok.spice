.subckt supply_ok PDB RDYH VDDIO_Q VSSIO_Q
* ENABLE
XMPI PDI PDB VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNI PDI PDB VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the divider's supply, grounded in power-down so that nothing conducts
XMPT VT PDI VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.4 pF of divider in about 1 ns
XMNT VT PDI VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DIVIDER
* XCT and XCB with the resistors' own end capacitance (about 170 fF at TAP) give both halves
* the same RC, so TAP is 0.48 of VDDIO_Q at once when VT switches on and under any ramp or dip.
XRT VT TAP VSSIO_Q sky130_fd_pr__res_high_po w=0.35 l=1282 $ 1.25 Mohm
XCT VT TAP sky130_fd_pr__cap_mim_m3_1 w=14.7 l=14.7 $ 0.44 pF
XRB TAP VSSIO_Q VSSIO_Q sky130_fd_pr__res_high_po w=0.35 l=1183 $ 1.15 Mohm
XCB TAP VSSIO_Q sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 $ 0.3 pF

* COMPARATOR
* The trip is where XMC's current at 0.48 of VDDIO_Q overcomes the long PMOS load; the load is
* a PMOS and not a resistor because a Mohm of poly would hang about 100 fF on X. Rising trip
* 2.38 V (ss_hot) to 2.81 V (ss_cold), falling 0.24-0.30 V lower (supply_ok_tb).
XMC X TAP VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XML X VSSIO_Q VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 1 uA at the trip
* hysteresis: a second XMC while the supply reads good lowers the trip
XMH X TAP H VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half of XMC
XMHS H OKD VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* est. wire load
CX X VSSIO_Q 2f

* SHARPENED COMPARATOR OUTPUT, XN = X
XMPX XO X VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: X moves on about 1 uA
XMNX XO X VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPY XN XO VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNY XN XO VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DEGLITCH
* D rises at once when the supply reads good and falls through XRD into XCD, so a low reading
* must last about 40 ns before RDYH falls. XCD is gate oxide, not MIM: the MIM and the
* resistor both move up at ss and down at ff, which would stretch the delay out of 30-50 ns.
XMPD D XN VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMND DR XN VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRD D DR VSSIO_Q sky130_fd_pr__res_high_po w=0.35 l=138 $ 0.135 Mohm
XCD VSSIO_Q D VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 64 um2 of gate
XMDR D PDI VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cleared in power-down
* Schmitt trigger: a slow D, and the kick of the hysteresis switch on X, must not chatter
XMP1 SP D VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1B NOK D SP VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1 SN D VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1B NOK D SN VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPF SP NOK VSSIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNF SN NOK VDDIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 OKD NOK VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2 OKD NOK VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT: RDYH = PDB and OKD
XMPA RB PDB VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB RB OKD VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNA RB PDB RN VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNB RN OKD VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPO RDYH RB VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNO RDYH RB VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends supply_ok
