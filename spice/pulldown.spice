.subckt pulldown NG NGM PAD VSSIO VSSIO_Q
* start device: 8-15 mA once NG is up, whatever the starving current, so the fall completes
* even when the main device's mirror phase is slow
XMS PAD NG VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ fingers as the main device's
* main device: the feedback holds it near 13 mA until the pad is below XFP's threshold
XMM PAD NGM VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 w=140 l=0.5 nf=14 ad=40.6 as=40.6 pd=288.1 ps=288.1
* pad feedback pair on the quiet ground
* XFB mirrors NGM: main carries about 160x its current while the pad is high
* XFB is twice the main device's length so that its Vth mismatch (5.8 mV sigma) is half that of
* a w=1 l=0.5 diode; the ratio then moves a few per cent between corners, which the corners cover.
XFB NGM NGM FBX VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* XFP opens as the pad falls below its threshold and releases NGM
XFP FBX PAD VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
.ends
