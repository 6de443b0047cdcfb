.subckt pdslice IN EN VBN VBP PG PGL PAD VDDIO_Q VSSIO_Q VDDIO VSSIO
XPD IN EN VBN VBP PG PGL NG NGM VDDIO_Q VSSIO_Q VDDIO VSSIO predrv
XPN NG NGM PAD VSSIO VSSIO_Q pulldown
.ends
