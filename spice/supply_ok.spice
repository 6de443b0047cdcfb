.subckt supply_ok PDB RDYH VDDIO_Q VSSIO_Q
* ENABLE
XMPI PDI PDB VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNI PDI PDB VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* VT supplies the divider and the comparator, grounded in power-down so that nothing conducts
XMPT VT PDI VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.4 pF of divider in about 1 ns
XMNT VT PDI VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DIVIDER
* XCT and XCB with the resistors' own end capacitance give both halves the same RC, so TAP is
* 0.48 of VDDIO_Q at once when VT switches on and under any ramp or dip (0.4815 1 ns after PD
* release at ss_hot). With XCT at 0.44 pF TAP started at 0.55 of VT and took about 1 us to
* settle: the monitor then read good 0.5 V early on a fast ramp, and early after PD release.
XRT VT TAP VSSIO_Q sky130_fd_pr__res_high_po w=0.35 l=1282 $ 1.25 Mohm
XCT VT TAP sky130_fd_pr__cap_mim_m3_1 w=12.75 l=12.75 $ 0.33 pF, with XRT's own capacitance
XRB TAP VSSIO_Q VSSIO_Q sky130_fd_pr__res_high_po w=0.35 l=1183 $ 1.15 Mohm
XCB TAP VSSIO_Q sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 $ 0.3 pF

* COMPARATOR: XMC (gate at TAP, 0.48 of VT) pulls X down against the long PMOS XML (gate at
* PDI, the whole of VT across it), on one node and through no mirror. The trip is where XMC's
* current overtakes XML's; every device that sets it carries a current that is either strongly on
* (XML, Vsg = VT) or compared at its own gate, so that mismatch moves the rising trip little
* (supply_trip_tb). A mirrored current ratio would enter the trip divided by how slowly both
* currents move with the supply at the trip.
* X low reads good. X is held at VDDIO_Q in power-down, so a release starts from bad; XML's gate
* at PDI opens the path from X to VT then, and nothing conducts in power-down.
XMC X TAP VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=0.45 l=4.4 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ sets the trip: w=0.42 put the rising trip at 2.94 V (ss_cold), w=0.46 at 2.82 V; short, since its channel hangs on X
* one device, no middle node: as two l=20 in series (w=0.84) its middle node charged only after
* VT rose, XMC ran ahead, and a supply that rose fast to 1.9-2.1 V and then slowly read good there
* (pe_trip_stop, tt: RDYH at 1.94 V); l=20 is the longest the kit's model takes at w=0.42
XML X PDI VT VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* hysteresis: XMH adds to XMC's current while the supply reads good, which lowers the trip by
* 235-307 mV (supply_ok_tb, four corners); l=13 gave 210 mV at ff_cold (scratch slow-ramp decks)
XMH X TAP H VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHS H OKD VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMXP X PDB VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ X held high (bad) in power-down
* X held to VDDIO_Q against a fast ramp: without XCX a ramp from 0 V read good at 1.3-1.9 V; at
* 1.4 x 1.4 um (5 fF) PD release to RDYH took 40.7 ns at ss_cold (scratch decks of the cell)
XCX X VDDIO_Q sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 $ about 2.5 fF

* COMPARATOR OUTPUT, XN = X (low reads good)
* XMPX/XMNX skewed low, so that X must be driven well down to read good: with a balanced
* inverter a 1 us ramp read good at 1.59 V (ss_hot), where X lags a rising VT. l=1 took PD
* release to RDYH from 26.9 to 20.9 ns at ss_cold, but a 100 ns ramp from 0 V then read good at
* 1.68 V at ff and 85 C (crossing x_ff_hot_low, falling trip 1.91 V); l=2 reads 2.14 V there
XMPX XO X VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNX XO X VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB XN XO VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNB XN XO VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DEGLITCH
* D rises at once when the supply reads good and falls through XRD into XCD, so a low reading
* must last about 40 ns before RDYH falls. XCD is gate oxide, not MIM: the MIM and the
* resistor both move up at ss and down at ff, which would stretch the delay out of 30-50 ns.
XMPD D XN VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMND DR XN VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRD D DR VSSIO_Q sky130_fd_pr__res_high_po w=0.35 l=138 $ 0.135 Mohm
XCD VSSIO_Q D VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=8.4 l=8.4 ad=2.44 as=2.44 pd=17.38 ps=17.38 $ 71 um2 of gate: 34-47 ns over the corners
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
XMPB2 RB OKD VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNA RB PDB RN VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNB2 RN OKD VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPO RDYH RB VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNO RDYH RB VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends supply_ok
