.subckt pulldown NG NGM PAD VSSIO VSSIO_Q
* start device, about 3 mA at tt
XMS PAD NG VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
* main device: the feedback holds it near 23 mA until the pad is below XFP's threshold
XMM PAD NGM VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 w=140 l=0.5 nf=14 ad=40.6 as=40.6 pd=288.1 ps=288.1
* pad feedback pair on the quiet ground
* XFB mirrors NGM: main carries about 140x its current while the pad is high
XFB NGM NGM FBX VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* XFP opens as the pad falls below its threshold and releases NGM
XFP FBX PAD VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
.ends
