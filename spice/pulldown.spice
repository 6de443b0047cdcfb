.subckt pulldown NG NGM PAD VSSIO VSSIO_Q
* start device: 8-15 mA once NG is up, whatever the starving current, so the fall completes
* even when the main device's mirror phase is slow
XMS PAD NG VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ l=1: NG's gate load slows the ramp's start
* main device: the feedback holds it near 10 mA until the pad is below XFP's threshold.
* It is narrow so that it carries that current about 1.6 V above threshold: its triode
* resistance below a volt of pad is then high enough that the current lands with the load.
XMM PAD NGM VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=6 ad=17.4 as=17.4 pd=123.5 ps=123.5
* pad feedback pair on the quiet ground
* XFB mirrors NGM: main carries about 180x its current while the pad is high
* XFB is long for the ratio and for its Vth mismatch (under half that of a w=1 l=0.5 diode);
* the ratio then moves a few per cent between corners, which the corners cover.
XFB NGM NGM FBX VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=2 l=3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* XFP opens as the pad falls below its threshold and releases NGM
XFP FBX PAD VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32 $ wide: the release waits until the load is near its landing
.ends
