* ---------------------------------------------------------------------------
* ref_buffer.spice  96 MHz reference squarer and clock splitter
* ---------------------------------------------------------------------------
.subckt ref_buffer vdd vss in out clk

* ---------- input bias ----------------------------------------------------
* The source is AC coupled and g is biased through 12 kOhm from a replica of the first stage
* with its input tied to its output. Under signal the bias still moves a few mV from the
* operating point, so the time constant is kept near 10 ns (0.52 pF against 12 kOhm and the
* replica). A run settles to 0.3 ps within six periods, and g leads the source by about 10 degrees.
xcin       in     g      sky130_fd_pr__cap_mim_m3_1  w=16 l=16
xrbias     g      trip   vss    sky130_fd_pr__res_high_po  w=0.35 l=12
* replica, same sizes as the first stage so the trip points match
xtrip_n    trip   trip   vss    vss  sky130_fd_pr__nfet_01v8  w=1.68  l=0.6   ad=0.4872  as=0.4872  pd=3.94   ps=3.94
xtrip_p    trip   trip   vdd    vdd  sky130_fd_pr__pfet_01v8  w=3.36  l=0.6   ad=0.9744  as=0.9744  pd=7.3    ps=7.3

* ---------- squaring ------------------------------------------------------
* The first stage sits near its trip point through most of the cycle, where its flicker becomes
* edge time at the sine's slope of 0.23 V/ns. It has minimum W/L for its crowbar current, at
* 16 times the minimum gate area to cut that flicker by 12 dB, and the second stage is small.
xsquare1_n s1     g      vss    vss  sky130_fd_pr__nfet_01v8  w=1.68  l=0.6   ad=0.4872  as=0.4872  pd=3.94   ps=3.94
xsquare1_p s1     g      vdd    vdd  sky130_fd_pr__pfet_01v8  w=3.36  l=0.6   ad=0.9744  as=0.9744  pd=7.3    ps=7.3
xsquare2_n s2     s1     vss    vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xsquare2_p s2     s1     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94   ps=3.94

* ---------- DTC branch ----------------------------------------------------
* fanout of about 2.5 into the DTC input (about 30 fF with its wire)
xdtc1_n    o1     s2     vss    vss  sky130_fd_pr__nfet_01v8  w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1    ps=3.1
xdtc1_p    o1     s2     vdd    vdd  sky130_fd_pr__pfet_01v8  w=2.52  l=0.15  ad=0.7308  as=0.7308  pd=5.62   ps=5.62
xdtc2_n    out    o1     vss    vss  sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.87    as=0.87    pd=6.58   ps=6.58
xdtc2_p    out    o1     vdd    vdd  sky130_fd_pr__pfet_01v8  w=6     l=0.15  ad=1.74    as=1.74    pd=12.58  ps=12.58

* ---------- logic clock branch --------------------------------------------
* fanout of about 3 into the clock tree root (30 fF) for edges under 100 ps at ss
xclock1_n  c1     s2     vss    vss  sky130_fd_pr__nfet_01v8  w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1    ps=3.1
xclock1_p  c1     s2     vdd    vdd  sky130_fd_pr__pfet_01v8  w=2.52  l=0.15  ad=0.7308  as=0.7308  pd=5.62   ps=5.62
xclock2_n  clk    c1     vss    vss  sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.87    as=0.87    pd=6.58   ps=6.58
xclock2_p  clk    c1     vdd    vdd  sky130_fd_pr__pfet_01v8  w=6     l=0.15  ad=1.74    as=1.74    pd=12.58  ps=12.58
.ends ref_buffer
