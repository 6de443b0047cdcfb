.subckt dqslice D EN VBN VBP DQ VCCD VSSD VDDIO_Q VSSIO_Q VDDIO VSSIO
* DATA SHIFTER
XLS D IN INB VCCD VSSD VDDIO_Q VSSIO_Q ls_1v8_3v3

* PRE-DRIVER AND PULL-DOWN
XPD IN EN VBN VBP PG PGL DQ VDDIO_Q VSSIO_Q VDDIO VSSIO pdslice

* PULL-UP
XPU PG PGL DQ VDDIO VSSIO pullup

* est. wire load: shifter to pre-driver, about 150 um of met2
CIN IN VSSIO_Q 20f
.ends dqslice
