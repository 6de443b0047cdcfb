* The cells of bench switching
* pdslice, extracted by Magic
.subckt pdslice IN EN
.ends
* bias
.subckt bias PD PDB
.ends
