* The cells of bench supply_ok_tb
* supply_ok
.subckt supply_ok PDB RDYH VDDIO_Q VSSIO_Q
.ends
