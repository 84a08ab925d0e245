* ---------------------------------------------------------------------------
* div_tap.spice  tank-to-divider tap inverter
* ---------------------------------------------------------------------------
* ac coupled and self-biased like the LO buffers' input, and small so the
* tank sees little load
.subckt div_tap vdd vss in out
xcin in  x   sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xrfb x   out vss sky130_fd_pr__res_high_po w=0.35 l=40
xmp  out x   vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.44 as=0.87 pd=3.6 ps=6.2
xmn  out x   vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=2 ad=0.22 as=0.44 pd=2.1 ps=3.6
.ends div_tap
