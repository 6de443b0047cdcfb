* Package and board of every whole-macro bench. Die nodes: dq0 dq1 vddio0 vssio0 vddio1
* vssio1 vddio_q vssio_q vccd; loads: load0 load1; shared ground die node: vss_die.

* BOARD SUPPLIES
VBOARD vdd_board 0 {vdd}
VCORE vccd 0 {vccd}

* BONDS AND LOADS
.include benches/bonds.spice
