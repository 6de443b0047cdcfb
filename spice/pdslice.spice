.subckt pdslice IN EN VBN VBP PG PGL PAD VDDIO_Q VSSIO_Q VDDIO VSSIO
XPD IN EN VBN VBP PG PGL NG NGM VDDIO_Q VSSIO_Q VDDIO VSSIO predrv
XPN NG NGM PAD VSSIO VSSIO_Q pulldown
* est. wire load
CNG NG VSSIO 0.2p
* est. wire load
CNGM NGM VSSIO 0.2p
* est. wire load
CPG PG VDDIO 0.2p
* est. wire load
CPAD PAD VSSIO 1p
* est. wire load
CVBN VBN VSSIO_Q 0.1p
* est. wire load
CVBP VBP VDDIO_Q 0.1p
.ends
