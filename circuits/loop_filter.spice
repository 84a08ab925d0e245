* ---------------------------------------------------------------------------
* loop_filter.spice  third-order passive loop filter with preset
* ---------------------------------------------------------------------------
.subckt loop_filter vdd vss in out preset1 preset0

* -------------------- filter
* C1 = 2.9 pF, two 1.45 pF plates
xc1   in    vss   sky130_fd_pr__cap_mim_m3_1 w=26.78 l=26.78 m=2
* R1 = 10.4 kOhm at 230 Ohm/um plus 278 Ohm of heads
xr1   in    zero  vss  sky130_fd_pr__res_high_po w=1.41 l=44
* C2 = 86 pF, 48 plates of 1.79 pF
xc2   zero  vss   sky130_fd_pr__cap_mim_m3_1 w=29.8 l=29.8 m=48
* R2 = 7.4 kOhm
xr2   in    out   vss  sky130_fd_pr__res_high_po w=1.41 l=30.9
* The varactors on out add 1 to 3 pF, so this plate is only the 0.5 pF that the
* VCO cannot be relied on to give.
xc3   out   vss   sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* -------------------- preset decode
* minimum-size input inverters
xpi1  p1b   preset1 vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni1  p1b   preset1 vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpi0  p0b   preset0 vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni0  p0b   preset0 vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpb1  p1    p1b   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb1  p1    p1b   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpb0  p0    p0b   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb0  p0    p0b   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* NOR gates, minimum size: third = 01, half = 10, two thirds = 11, off = 00
xpt1  t1    p1    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpt2  third p0b   t1   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnt1  third p1    vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnt2  third p0b   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xph1  h1    p1b   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xph2  half  p0    h1   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnh1  half  p1b   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnh2  half  p0    vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpw1  w1    p1b   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpw2  two   p0b   w1   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnw1  two   p1b   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnw2  two   p0b   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpo1  o1    p1    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpo2  off   p0    o1   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xno1  off   p1    vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xno2  off   p0    vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* complements for the transmission gates
xpti  thirdb third vdd vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnti  thirdb third vss vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xphi  halfb half  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnhi  halfb half  vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpwi  twob  two   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnwi  twob  two   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpoi  on    off   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnoi  on    off   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* -------------------- preset ladder
* Six 2 kOhm segments keep the tap resistance near 3 kOhm, so C2 charges in about a
* microsecond. The ladder draws 150 uA while a preset is on and nothing otherwise.
xphead top  off   vdd  vdd  sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrl6  top   tap5  vss  sky130_fd_pr__res_high_po w=1.41 l=7.5
xrl5  tap5  tap4  vss  sky130_fd_pr__res_high_po w=1.41 l=7.5
xrl4  tap4  tap3  vss  sky130_fd_pr__res_high_po w=1.41 l=7.5
xrl3  tap3  tap2  vss  sky130_fd_pr__res_high_po w=1.41 l=7.5
xrl2  tap2  tap1  vss  sky130_fd_pr__res_high_po w=1.41 l=7.5
xrl1  tap1  foot  vss  sky130_fd_pr__res_high_po w=1.41 l=7.5
* header and footer wide enough to add under 1% to the taps
xnfoot foot on    vss  vss  sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* -------------------- tap switches
* Separate gates to in and out, so the charge drawn by C2 through in does not pull out.
* Minimum length keeps the area small; the leakage into the filter stays under 1 nA.
xnsi1 in    third tap2 vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpsi1 in    thirdb tap2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnso1 out   third tap2 vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpso1 out   thirdb tap2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsi2 in    half  tap3 vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpsi2 in    halfb tap3 vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnso2 out   half  tap3 vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpso2 out   halfb tap3 vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsi3 in    two   tap4 vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpsi3 in    twob  tap4 vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnso3 out   two   tap4 vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpso3 out   twob  tap4 vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends loop_filter
