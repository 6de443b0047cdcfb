.subckt leoquietpad D0 D1 EN PD RDY DQ0 DQ1 VCCD VSSD VDDIO_Q VSSIO_Q VDDIO0 VSSIO0 VDDIO1 VSSIO1
* CORE GATES: PDN = !PD, ENC = EN & !PD
* Minimum 1.8 V devices; each drives only a shifter input.
XPDNP PDN PD VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPDNN PDN PD VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNAP1 ENCB EN VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNAP2 ENCB PDN VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNAN1 ENCB EN NAND VSSD sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNAN2 NAND PDN VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XENCP ENC ENCB VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XENCN ENC ENCB VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SAFE SHIFTERS: a missing core turns the pads and the bias off
XLSEN ENC ENH ENHB VCCD VSSD VDDIO_Q VSSIO_Q ls_1v8_3v3_safe
XLSPD PDN PDBH PDH VCCD VSSD VDDIO_Q VSSIO_Q ls_1v8_3v3_safe

* BIAS
XBIAS PDH PDBH VBN VBP VDDIO_Q VSSIO_Q bias

* SUPPLY READY: RDYH low while the bias is off (PD, core absent through PDBH, VDDIO_Q low)
XSOK PDBH RDYH VDDIO_Q VSSIO_Q supply_ok
XLSR RDYH RDY VCCD VSSD ls_3v3_1v8

* QUIET-RAIL DECOUPLING
XDCQ VDDIO_Q VSSIO_Q decap_q

* SLICES, each on its own stack rails
XDQ0 D0 ENH VBN VBP DQ0 VCCD VSSD VDDIO_Q VSSIO_Q VDDIO0 VSSIO0 dqslice
XDQ1 D1 ENH VBN VBP DQ1 VCCD VSSD VDDIO_Q VSSIO_Q VDDIO1 VSSIO1 dqslice

* est. wire loads: the enable runs across both slices, about 300 um (the bias lines' own wiring
* comes with the drawn bias's extraction)
CENH ENH VSSIO_Q 50f
CRDYH RDYH VSSIO_Q 20f
.ends leoquietpad
