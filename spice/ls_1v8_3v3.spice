.subckt ls_1v8_3v3 A Y YB VCCD VSSD VDDIO_Q VSSIO_Q
* input inverter
XMPI AB A VCCD VCCD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNI AB A VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* pull-downs, wide: 1.71 V gate drive must beat a fully-on PMOS
XMN1 XB A VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
XMN2 X AB VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
* cross-coupled pull-ups, narrow for a short fight
XMP1 XB X VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 X XB VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Y buffer; first stage NMOS-strong so the slow rising X trips it early
XMPA XN X VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNA XN X VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB Y XN VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
XMNB Y XN VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* YB buffer, same as Y
XMPC XBN XB VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNC XBN XB VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD YB XBN VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
XMND YB XBN VSSIO_Q VSSIO_Q sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends
