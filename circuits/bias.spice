* ---------------------------------------------------------------------------
* bias.spice  constant-gm current reference with start-up
* ---------------------------------------------------------------------------
.subckt bias vdd vss en ib_pump ib_cml1 ib_cml2 ib_vco

* -------------------- enable driver
* minimum-size inverters on the logic input
xpen1  enb    en     vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnen1  enb    en     vss   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpen2  on     enb    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnen2  on     enb    vss   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* -------------------- core
* NMOS pair with a 1:4 ratio, long for low offset and 2 uA a branch
xn1    ng     ng     vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2    pg     ng     rs    vss  sky130_fd_pr__nfet_01v8 w=2 l=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS mirror, two 1 uA units a branch. The 1/1 unit of every output keeps the gate line
* near 3 pF, so that the 2 uA core settles it within a microsecond.
xp1    ng     pg     vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2    pg     pg     vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 41 kOhm sets 2 uA a branch
xrs    rs     vss    vss   sky130_fd_pr__res_high_po w=1.41 l=177

* -------------------- start-up
* The weak pull-up keeps st high while ng is low, and the kick device then pulls pg
* down until current flows. The kick is 0.5/6 so that the currents do not overshoot
* far. In operation ng turns it off and the pull-up draws about 0.1 uA.
xpst   st     vss    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnst   st     ng     vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnkick pg     st     kick  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnkon  kick   on     vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* -------------------- disable
* switches hold the core at zero current while en is low
xpoff  pg     on     vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnoff  ng     enb    vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* -------------------- outputs
* 1 uA units of the core mirror into the receiving cells' NMOS diodes
xpop   ib_pump pg    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=1 m=25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpoc1  ib_cml1 pg    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=1 m=100 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpoc2  ib_cml2 pg    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=1 m=100 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpov   ib_vco  pg    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=1 m=100 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias
