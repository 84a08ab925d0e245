* ---------------------------------------------------------------------------
* lo_buffer.spice  inverter chain for one LO phase
* ---------------------------------------------------------------------------
* The first inverter is ac coupled and biased at its own threshold, so the
* output duty cycle does not follow the tank's common mode.
.subckt lo_buffer vdd vss in out
xcin  in  x   sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrfb  x   a   vss sky130_fd_pr__res_high_po w=0.35 l=40

* ---------------------------------------------------------------- chain
xmp1 a   x   vdd vdd sky130_fd_pr__pfet_01v8 w=4  l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=8.16
xmn1 a   x   vss vss sky130_fd_pr__nfet_01v8 w=2  l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=4.58
xmp2 b   a   vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.18 pd=12.3 ps=16.4
xmn2 b   a   vss vss sky130_fd_pr__nfet_01v8 w=5  l=0.15 nf=2 ad=0.73 as=1.45 pd=5.58 ps=10.2
xmp3 out b   vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=8 ad=3.0 as=4.0 pd=26 ps=32
xmn3 out b   vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=2.0 as=3.0 pd=16 ps=22
.ends lo_buffer
