.subckt decap_q VDDIO_Q VSSIO_Q
* damped MIM sections: each 30x30 um MIM (1.8 pF) behind its own res_high_po, about 280 ohm,
* so that the eight in parallel give 14 pF behind 35 ohm, near sqrt(20 nH / 14 pF)
XC1 VDDIO_Q N1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XR1 N1 VSSIO_Q VSSIO_Q sky130_fd_pr__res_high_po w=2 l=0.5
XC2 VDDIO_Q N2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XR2 N2 VSSIO_Q VSSIO_Q sky130_fd_pr__res_high_po w=2 l=0.5
XC3 VDDIO_Q N3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XR3 N3 VSSIO_Q VSSIO_Q sky130_fd_pr__res_high_po w=2 l=0.5
XC4 VDDIO_Q N4 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XR4 N4 VSSIO_Q VSSIO_Q sky130_fd_pr__res_high_po w=2 l=0.5
XC5 VDDIO_Q N5 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XR5 N5 VSSIO_Q VSSIO_Q sky130_fd_pr__res_high_po w=2 l=0.5
XC6 VDDIO_Q N6 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XR6 N6 VSSIO_Q VSSIO_Q sky130_fd_pr__res_high_po w=2 l=0.5
XC7 VDDIO_Q N7 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XR7 N7 VSSIO_Q VSSIO_Q sky130_fd_pr__res_high_po w=2 l=0.5
XC8 VDDIO_Q N8 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XR8 N8 VSSIO_Q VSSIO_Q sky130_fd_pr__res_high_po w=2 l=0.5
.ends
