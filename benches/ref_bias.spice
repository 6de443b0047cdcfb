* Started reference bias of the bias_start and wake benches: a second bias on its own steady
* supply with a quiet load like the pre-drivers' lines. Its VBN is set above threshold at the
* operating point, so it runs whatever its start-up does. Probes: @m.xref.xmn3...[id] (VBN),
* @m.xref.xmp4...[id] (VBP).
VREF vref 0 {vdd}
XREF 0 vref vbn_ref vbp_ref vref 0 bias
CREFN vbn_ref 0 1.5p
CREFP vbp_ref vref 1.5p
.ic v(vbn_ref)=1.2
