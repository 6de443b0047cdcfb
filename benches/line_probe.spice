* BIAS LINE PROBES
* One unit of each line's mirror, at the bias's own unit density: i(v.XNAME.vpn) is the current
* that VBN sets in a unit sink, i(v.XNAME.vpp) the current that VBP sets in a unit source, as a
* slice's starving mirrors see them. Once the bias is drawn its own devices are renumbered in the
* extracted netlist, so the benches read its outputs here. Each drain is held at half the nominal
* supply from its own device's rail (VSSQ for the sink, VDDQ for the source), so that the quiet
* rails' ring moves the drain with the source and puts no displacement current into the reading
* (a drain held at half of VDDQ - VSSQ read 2.5 % spikes at each data edge on a 20 mV ring).
* Load on each line: one unit's gate, about 10 fF.
.subckt line_probe VBN VBP VDDQ VSSQ
XPN dn VBN VSSQ VSSQ sky130_fd_pr__nfet_g5v0d10v5 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ VBN unit: 10 uA
VPN midn dn 0
VMN midn VSSQ {vdd/2}
XPP dp VBP VDDQ VDDQ sky130_fd_pr__pfet_g5v0d10v5 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ VBP unit: 10 uA
VPP dp midp 0
VMP VDDQ midp {vdd/2}
.ends line_probe
