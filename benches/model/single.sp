* One pad alone: the model's block run. Its own 10 nH pad bond and 50 pF load, its own ground
* and supply bonds of lstack (10 nH, or 0.1 nH for the stacks' intrinsic slope), quiet
* rails, bias and decoupling as in the macro. The bias lines carry both slices, as in the macro;
* the second slice sits on its own bonds, so the measured stack's rail carries only the measured
* stack's current. The command sets lstack and companion: 0 holds the second slice's data low,
* 1 gives it the measured pad's data (the lines then carry both slices' kicks, as when both pads
* of the macro make one edge).
.include spice/dqslice.spice
.include spice/pdslice.spice
.include benches/tolerances.spice
* as benches/switching.sp: the rails' ring read as 5 ps fixed steps read it
.option reltol=1e-4

* BOARD SUPPLIES AND BONDS
VBOARD vdd_board 0 {vdd}
VCORE vccd 0 {vccd}
LVSS vss_die 0 {lstack}
VI_VSSIO vssio vss_die 0
LVDD vdd_board vdd_die {lstack}
VI_VDDIO vdd_die vddio 0
VI_VDDIOQ vdd_board vddq_bond 0
LVDDQ vddq_bond vddio_q 10n
LVSSQ vssio_q 0 10n

* PAD BOND AND LOAD
LDQ dq dq_bond 10n
VI_DQ dq_bond load 0
CLOAD load 0 50p

* SHIFTER OUTPUTS STAND-IN
* EN and the bias enable through the safe shifters' output resistance
REN vddio_q enh 1k
RPD pdh vssio_q 1k
RPDB vddio_q pdbh 1k

* BIAS AND QUIET-RAIL DECOUPLING
* the lines' load is the second slice below (the drawn bias's extraction has the lines' wiring)
XBIAS pdh pdbh vbn vbp vddio_q vssio_q bias
XDCQ vddio_q vssio_q decap_q
CENH enh vssio_q 50f

* DATA THROUGH A KIT BUFFER
* Bits of 20 ns from 100 ns: up, down, up, down; the figures come from the second of each.
VDSRC d_src 0 PWL(0 0 119.75n 0 120.25n {vccd} 139.75n {vccd} 140.25n 0
+ 159.75n 0 160.25n {vccd} 179.75n {vccd} 180.25n 0)
XBD d_src 0 0 vccd vccd d sky130_fd_sc_hd__buf_2

* SLICE
XDQ d enh vbn vbp dq vccd 0 vddio_q vssio_q vddio vssio dqslice

* SECOND SLICE: the macro's other pad, on the same bias lines, enable and quiet rails
* Its stack bonds are a fixed 10 nH, not lstack: the static runs then differ only in the measured
* stack's bond, and the fit reads that difference alone; its own bonds (not the measured pad's)
* keep its pull-down from loading the measured rail's excursion.
ED1 d1_src 0 d_src 0 {companion}
XBD1 d1_src 0 0 vccd vccd d1 sky130_fd_sc_hd__buf_2
LVSS1 vssio1 0 10n
LVDD1 vdd_board vddio1 10n
LDQ1 dq1 load1 10n
CLOAD1 load1 0 50p
XDQ1 d1 enh vbn vbp dq1 vccd 0 vddio_q vssio_q vddio1 vssio1 dqslice

.ic v(load)=0 v(load1)=0
.tran 20p 205n 0 0.1n
.control
set num_threads=1
save v(d) v(load) v(dq) v(vss_die) v(vdd_die) v(xdq.xpd.ng) v(xdq.xpd.ngm) v(xdq.pg) v(xdq.pgl)
+ i(vi_dq) i(vi_vssio) i(vi_vddio)
+ v(vbn) v(vbp) v(vddio_q) v(vssio_q) v(load1)
run
set wr_singlescale
set wr_vecnames
wrdata single.txt v(d) v(load) v(dq) v(vss_die) v(vdd_die) v(xdq.xpd.ng) v(xdq.xpd.ngm) v(xdq.pg) v(xdq.pgl)
+ i(vi_dq) i(vi_vssio) i(vi_vddio)
+ v(vbn) v(vbp) v(vddio_q) v(vssio_q) v(load1)
.endc
