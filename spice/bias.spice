* Icore = n*(kT/q)*ln(K)/R: near-weak-inversion beta multiplier, K = 4 (MN2/MN1), 1:1 PMOS mirror,
* R = res_high_po w=1 l=77 (25.4 kohm at 27 C), n ~ 1.6 with MN2's body effect. Icore = 2.5 uA at tt;
* the legs copy 6*Icore into 1.5 unit sinks, so a unit sink at VBN (and a unit source at VBP) carries
* IU = 4*Icore = 10 uA.
* Spread from T/R (res_high_po corners 0.852/1.138, tc1 0.51e-3/K, n held constant), against tt:
*   ss_hot 1.02, ss_cold 0.70, ff_cold 0.94.
* The rise with T compensates the mobility's fall (ss_hot above ff_cold). At -40 C only the resistor
* corner is left, so ss_cold stays about 25 % below ff_cold; a strong-inversion core, 1/(mu*R^2),
* would leave it about 44 % below. Simulated, unit sink: tt 10.0 uA, ss_hot 0.99, ss_cold 0.67, ff_cold 0.97;
* the rest is n (about 5 % higher at ff) and the core's +6 % from 3.0 to 3.6 V (MN2 and MP1 drains).
.subckt bias PD PDB VBN VBP VDDIO_Q VSSIO_Q
* core
XMN1 NA NA VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ 62 nA/sq, gm/Id near its weak-inversion limit
XMN2 NB NA NR VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=160 l=1 nf=16 ad=46.4 as=46.4 pd=329.28 ps=329.28 $ K = 4; larger K only adds gate load on NA
XR NR VSSIO_Q VSSIO_Q sky130_fd_pr__res_high_po w=1 l=77 $ n*Vt*ln4 / 2.5 uA
XMP1 NA NB VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong inversion, for mirror accuracy
XMP2 NB NB VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* VBN leg
XMP3 VBN NB VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=6 l=1 nf=6 ad=1.74 as=1.74 pd=15.48 ps=15.48 $ 6 core fingers, 15 uA
XMN3 VBN VBN VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.5 unit sinks: more gm against the 1.6 pF line
* VBP leg
XMN4 VBP VBN VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=2.8 l=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ 1.5 units less 7 % for its higher Vds
XMP4 VBP VBP VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1.5 unit sources (unit w=4 l=2)
* line decoupling: with the pre-drivers' 0.6 pF this makes the 1.6 pF that the start-up is
* timed for, and it halves the edges' kick on the lines
XCVBN VBN VSSIO_Q sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
XCVBP VDDIO_Q VBP sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
* start-up
* Y is armed high by PD, or by CY on a VDDIO_Q ramp of any speed, and latched there by MS6-MS8;
* it injects until VBN runs, then MS3 drops it and nothing conducts.
XCY VDDIO_Q Y sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, about 4x the rest of Y
XMS1 S Y VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long: tens of uA, small overshoot
XMS2 NB PDB S VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no injection in power-down
XMS4 S2 Y VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slews VBP's 1.6 pF down with NB, weak enough not to pass VBP's own level (w=2 l=1 overshot 5x)
XMS5 VBP PDB S2 VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS3 Y VBN VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 4 unit sinks: drops Y in a few ns
XMS6 YB Y VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS7 YB Y VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS8 Y YB VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak keeper, loses to MS3
* power-down
XMD1 NA PD VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD6 NR PD VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ MN2's Cgs kicks NR 0.2 V below ground
XMD3 NB PDB VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD2 VBN PD VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 1.6 pF below 0.1 V in 2-3 ns
XMD4 VBP PDB VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ 1.6 pF within 0.1 V in 2-3 ns
XMD5 Y PDB VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ re-arms the start-up
.ends
