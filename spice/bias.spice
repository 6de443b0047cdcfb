* Icore = n*(kT/q)*ln(K)/R: beta multiplier, K = 4 (MN2/MN1) near weak inversion, 1:1 PMOS mirror in
* strong inversion, R = res_high_po w=1 l=33. Icore = 4.9 uA at tt. The legs copy it into 1.5 unit
* sinks at VBN (XMN3) and, through the ND mirror, 1.5 unit sources at VBP (XMP4): IU = 10 uA.
* The weak-inversion pair makes the current ~T/R (R9); simulated unit sink against tt (9.74 uA):
*   ss_hot 0.99, ss_cold 0.69, ff_cold 0.96.
* Speed against matching: the core cells are w=1 l=3 and MN1 w=20, so that NA and NB are light and
* the core settles in tens of ns; the unit current's sigma is larger than with l=6 cells and w=40.
* Start-up, two flags:
*   Z is kicked high by PDB through XCZ and held by XMSP; XMSS (a copy of MN1) pulls it down once the
*   core runs. While Z is high, XMS1 pushes NA up and the follower XMBF pulls NB down to RB, a core
*   cell (XMRB) carrying a copy of MN1's current (XMRA); XMRH and XMBF sit in their own wells so that
*   the two source followers cancel. XMRA alone is in weak inversion at the NA that XMS1 reaches,
*   so at ss it carried tens of nA and the drawn bias's start waited on a few fF of wiring on Z and
*   GB (432-498 ns extracted); XMFL, gated by Z itself, adds a floor of about a microampere that
*   fades as Z falls. ND is tied to VBN (XMNP) while the core starts, not through Y2.
*   Y2 rises with Z and falls about 80 ns after it (XCL discharged by XMLD). While Y2 is high:
*   VBN is lifted by XMPF to a replica unit (XMRN) fed from NB; VBP is pulled by XMQF to a replica
*   unit (XMRR) fed from NA; and two extra VBP diode units (XMBD) with their current from VBN (XMBN)
*   triple VBP's conductance at its own level, so the 2.5 pF line follows within the window.
* PD clears Z and L at once; every start-up branch is then off.
.subckt bias PD PDB VBN VBP VDDIO_Q VSSIO_Q
* CORE
XMN1 NA NA VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ about 250 nA/sq
XMN2 NB NA NR VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=80 l=1 nf=8 ad=23.2 as=23.2 pd=164.6 ps=164.6 $ K = 4
XR NR VSSIO_Q VSSIO_Q sky130_fd_pr__res_high_po w=1 l=33 $ n*Vt*ln4 / 5 uA
XMP1 NA NB VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Vov about 1 V
XMP2 NB NB VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* VBN LEG: 3 core cells, 15 uA
XMP3 VBN NB VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=3 l=3 nf=3 ad=0.87 as=0.87 pd=8.58 ps=8.58
XMN3 VBN VBN VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.5 unit sinks (unit w=2 l=3)
* VBP LEG: one core cell into a long NMOS mirror, 1:3
XMP5 ND NB VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA
XMN5 ND ND VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ XMN3's density: ND starts from VBN
XMN4 VBP ND VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=12 l=12 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ 15 uA
XMP4 VBP VBP VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1.5 unit sources (unit w=4 l=3)
* LINE DECOUPLING
XCVBN VBN VSSIO_Q sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
XCVBP VDDIO_Q VBP sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
* START-UP FLAG
XCZ PDB Z sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 128 fF: Z above the inverter's trip at release
XMSP Z ZB VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds Z, off once Z falls
XMSS Z NA VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ copy of MN1
XMI1 ZB Z VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2 ZB Z VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trip about 1.4 V, under the kick
XMI3 ZZ ZB VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI4 ZZ ZB VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD8 Z PD VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* CORE START (Z): NA pushed up, NB pulled down to a replica cell's level
XMS1 VDDIO_Q Z NA VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRS GB ZZ GB2 VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFL GB2 Z VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ floor: GB falls whatever NA has reached
XMRA GB2 NA VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=14 l=1 nf=2 ad=4.06 as=4.06 pd=29.16 ps=29.16 $ 0.7 of MN1: NB lands a little high rather than low
XMRH GB GB RB RB sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRB RB RB VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a core cell
XMRV GB ZZ VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow: GB's rise couples into NB
XMDG GB PDB VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBF VSSIO_Q GB NB NB sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* VBN PRE-CHARGE (Y2): follower from a replica unit fed by the core (0.42 of a core cell into w=0.42)
XMRP GN1 NB VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=3.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a little under 0.42 of a cell: VBN lands just under its level
XMRT GN Y2B GN1 VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRF GN GN RN VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2.5x the follower: it stops under its replica's current
XMRN RN RN VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ line unit's density
XMRD GN Y2B VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF VDDIO_Q GN VBN VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNP ND ZZ VBN VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only while the core starts: held through Y2, ND's l=12 diode pulled VBP 10 % off
* VBP PRE-CHARGE (Y2): follower from a replica unit fed by a copy of MN1, ready before VBN
XMRQ GP1 NA VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=8.4 l=1 ad=2.436 as=2.436 pd=17.64 ps=17.64 $ 2 uA, 0.42 of MN1
XMRW GP Y2 GP1 VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRG GP GP RP VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRR RP RP VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=3 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ line unit's density
XMRU GP Y2 VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQF VSSIO_Q GP VBP VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* VBP BOOST: while Y2 is high, 3 more line units' current from VBN into 3 more VBP diode units
XMBN BS1 VBN VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 30 uA, VBN unit density
XMBS VBP Y2 BS1 VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBP BP1 Y2B VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMBD VBP VBP BP1 VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=12 l=3 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ VBP unit density
* LINE FLAG: Y2 stays high 80-90 ns after Z falls
XMLC L ZB VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLD L ZB VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCL L VSSIO_Q sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XML1 Y2B L VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML2 Y2B L VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML3 Y2 Y2B VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML4 Y2 Y2B VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDL L PD VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* POWER-DOWN
XMD1 NA PD VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD6 NR PD VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD7 ND PD VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD3 NB PDB VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD2 VBN PD VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 1.6 pF below 0.1 V in 2-3 ns
XMD4 VBP PDB VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
.ends
