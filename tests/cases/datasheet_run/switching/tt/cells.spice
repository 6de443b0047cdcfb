* The cells of bench switching
* bias
.subckt bias PD PDB
.ends
