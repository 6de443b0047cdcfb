.subckt predrv IN EN VBN VBP PG PGL NG NGM VDDIO_Q VSSIO_Q VDDIO VSSIO
* input and enable inverters
XINP INB IN VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XINN INB IN VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENP ENB EN VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XENN ENB EN VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode gates from a 300 kohm divider (11 uA while the bias runs): VCN at 2/3 and VCP at 1/3
* of VDDIO_Q, about a volt of headroom for each mirror;
* they hold the mirror drains still, so the drain swing kicks these nodes and not VBN, VBP.
* VBN switches the divider: it draws nothing in power-down and settles in about 70 ns.
XRC1 VDDIO_Q VCN VSSIO_Q sky130_fd_pr__res_high_po w=0.35 l=108
XRC2 VCN VCP VSSIO_Q sky130_fd_pr__res_high_po w=0.35 l=108
XRC3 VCP VCS VSSIO_Q sky130_fd_pr__res_high_po w=0.35 l=108
XCSW VCS VBN VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a few mV at 11 uA
XCCN VCN VSSIO_Q sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCCP VDDIO_Q VCP sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* PGL sense: high threshold, PGLON stays high until the last segment is nearly off
XSLP PGLON PGL VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSLN PGLON PGL VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ l=2, not 4: the fall's delay against the rise's

* pull-down enable: DNON = !IN & EN & PGL off
XD1P DN1 IN VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD2P DN2 ENB DN1 VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD3P DNON PGLON DN2 VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD1N DNON IN VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2N DNON ENB VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD3N DNON PGLON VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDBP DNB DNON VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDBN DNB DNON VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DNB falls in about 0.3 ns, for the same reason

* pull-up enable: UPON = IN & EN & NG, NGM low
* NGM's sense is weak (trips near 1.3 V): the pad is already low, and PG still needs a volt
XU1P UP1 INB VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU2P UP2 ENB UP1 VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU3P UP3 NG UP2 VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU4P UPON NGM UP3 VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU1N UPON INB VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU2N UPON ENB VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU3N UPON NG VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU4N UPON NGM VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PG turn-on: 40 IU starved sink from VBN, switch between mirror and cascode
XPGM PGM1 VBN VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=80 l=3 nf=8 ad=23.2 as=23.2 pd=164.6 ps=164.6
XPGC PG VCN PGC1 VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=23.2 as=23.2 pd=164.6 ps=164.6
XPGS PGC1 UPON PGM1 VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
* PG, PGL turn-off and hold, on the stack rail
XPGH PG UPON VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PG up in about 1 ns: a faster edge rings the quiet rails through the sink's drain
XPLH PGL UPON VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ the last segment off first, so the interlock frees the fall sooner

* NG and NGM turn-on: two equal 12 IU starved sources from VBP (one unit w=4 l=3 a finger), cascoded
* the switch sits below the cascode, so little stored charge jumps onto the gate at turn-on
XNGM NGM1 VBP VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=48 l=3 nf=12 ad=13.92 as=13.92 pd=102.96 ps=102.96 $ NG slews the start device fully on within the edge
XNGC NG VCP NGC1 VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=48 l=0.5 nf=6 ad=13.92 as=13.92 pd=99.48 ps=99.48
XNGS NGC1 DNB NGM1 VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
* the pad feedback takes NGM's current while the pad is high
XNMM NMM1 VBP VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=48 l=3 nf=12 ad=13.92 as=13.92 pd=102.96 ps=102.96 $ sets the main device's current and its ramp
XNMC NGM VCP NMC1 VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=48 l=0.5 nf=6 ad=13.92 as=13.92 pd=99.48 ps=99.48
XNMS NMC1 DNB NMM1 VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16

* NG and NGM pre-charge
* Two followers lift the gates from a node clamped two NMOS drops up, so the starved sources do
* not spend the first few ns below threshold; with body effect the followers stop just under the
* stack devices' Vth. XKN ends it as NG turns on and holds the node low while the pad is low.
XKP KE NG VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lifts KC within a few hundred ps; off once NG is high
XKE KC DNB KE VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKA KC KC KB VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKB KB KB VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKD KC DNB VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKDB KB DNB VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKN KC NG VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCG VDDIO_Q KC NG VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPCM VDDIO_Q KC NGM VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NG, NGM turn-off and hold, on the stack rail
* NGM's is weak on purpose: cutting a landing current fast rings the VSSIO bond, and NGM's own
* gate charge rings it too when dumped in a few hundred ps (w=4 gave 100 mV at ff_cold)
XNGH NG DNB VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNMH NGM DNB VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
