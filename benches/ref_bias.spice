* Started reference bias of the bias_start and wake benches: a second bias on its own steady
* supply with a quiet load like the pre-drivers' lines. Its VBN is set above threshold at the
* operating point, so it runs whatever its start-up does. Its lines are read by XPRR
* (i(v.xprr.vpn), i(v.xprr.vpp)), the macro's by XPRD on xdut.vbn and xdut.vbp (benches/line_probe.spice).
VREF vref 0 {vdd}
XREF 0 vref vbn_ref vbp_ref vref 0 bias
CREFN vbn_ref 0 1.5p
CREFP vbp_ref vref 1.5p
.include benches/line_probe.spice
XPRR vbn_ref vbp_ref vref 0 line_probe
.ic v(vbn_ref)=1.2
