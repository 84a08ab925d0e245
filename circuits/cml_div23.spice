* ---------------------------------------------------------------------------
* cml_div23.spice  CML divide-by-2/3 cell
* ---------------------------------------------------------------------------
.subckt cml_div23 vdd vss ib rst clkp clkn modip modin p fop fon modop modon

* ---------------------------------------------------------------- bias
* W/L 20 keeps the overdrive near 0.2 V, so the tails stay saturated
xbias ib ib vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 3:1 mirrors, 300 uA a latch
xtail1 tail1 ib vss vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.3 ad=5.22 as=5.22 pd=36.58 ps=36.58
xtail2 tail2 ib vss vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.3 ad=5.22 as=5.22 pd=36.58 ps=36.58
xtail3 tail3 ib vss vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.3 ad=5.22 as=5.22 pd=36.58 ps=36.58
xtail4 tail4 ib vss vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.3 ad=5.22 as=5.22 pd=36.58 ps=36.58

* Reference for the NOR inputs. A quarter of the latch current in twice the
* load sits at half the swing, so it tracks the loads over corners.
* 3:4 mirror, 75 uA
xtailref vref ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.3 ad=1.305 as=1.305 pd=9.58 ps=9.58
* two load-sized segments for 2R
xrref1 vdd refmid vss sky130_fd_pr__res_high_po w=1 l=5
xrref2 refmid vref vss sky130_fd_pr__res_high_po w=1 l=5
* holds vref against the kick from the input pairs
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* ---------------------------------------------------------------- clock input
* The clock is AC coupled and re-biased at 1.15 V. A rail-to-rail clock on
* the gates would lift the tail nodes into the input pairs' headroom.
* 150 fF against about 40 fF of gates passes 80 % of the swing, which
* cell 2 needs from the CML output of cell 1
xcckp clkp ckp sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
xcckn clkn ckn sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
* 34 k over 64 k re-biases at 1.15 V through 22 k (4 ns), which keeps the
* tails above 0.3 V while the two clock phases cross
xrckp1 vdd ckp vss sky130_fd_pr__res_high_po w=0.35 l=37
xrckp2 ckp vss vss sky130_fd_pr__res_high_po w=0.35 l=70
xrckn1 vdd ckn vss sky130_fd_pr__res_high_po w=0.35 l=37
xrckn2 ckn vss vss sky130_fd_pr__res_high_po w=0.35 l=70

* ---------------------------------------------------------------- logic inputs
* minimum inverters, the bits are static during a read
xpinvn pb p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpinvp pb p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpbufn pbuf pb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpbufp pbuf pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrinvn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrinvp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrbufn rstbuf rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrbufp rstbuf rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Swallow gate. The bit passes modop to the swallow input or grounds it. The
* pmos carries the CML high level, the nmos only helps near the low level.
xswn modop pbuf swallow vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xswp modop pb swallow vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* holds the swallow input off while p is low
xswoff swallow pb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---------------------------------------------------------------- prescaler latches
* Master, transparent while the clock is low: qm = not (fo or swallow).
* clock pair 6 um, a switch at the coupled swing
xck1t track1 ckn tail1 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xck1h hold1 ckp tail1 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* NOR inputs 6 um, steer 300 uA with 0.3 V about vref
xin1a qmp fop track1 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xin1b qmp swallow track1 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xin1r qmn vref track1 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* keeper 3 um, loop gain above one at half the input width
xkp1a qmn qmp hold1 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkp1b qmp qmn hold1 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 2 k, 0.6 V swing at 300 uA
xrl1a vdd qmp vss sky130_fd_pr__res_high_po w=1 l=5
xrl1b vdd qmn vss sky130_fd_pr__res_high_po w=1 l=5

* Slave, transparent while the clock is high: fo = qm.
xck2t track2 ckp tail2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xck2h hold2 ckn tail2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* data pair 4 um, full differential swing needs less width
xin2a fon qmp track2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin2b fop qmn track2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkp2a fon fop hold2 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkp2b fop fon hold2 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrl2a vdd fop vss sky130_fd_pr__res_high_po w=1 l=5
xrl2b vdd fon vss sky130_fd_pr__res_high_po w=1 l=5

* ---------------------------------------------------------------- end-of-cycle latches
* Master: mm = modi and fo, as not (modin or fon).
xck3t track3 ckn tail3 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xck3h hold3 ckp tail3 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xin3a mmp modin track3 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xin3b mmp fon track3 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xin3r mmn vref track3 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* gate only, gives modip the same load as modin
xin3d track3 modip track3 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xkp3a mmn mmp hold3 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkp3b mmp mmn hold3 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrl3a vdd mmp vss sky130_fd_pr__res_high_po w=1 l=5
xrl3b vdd mmn vss sky130_fd_pr__res_high_po w=1 l=5

* Slave: modo = mm.
xck4t track4 ckp tail4 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xck4h hold4 ckn tail4 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xin4a modon mmp track4 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin4b modop mmn track4 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkp4a modon modop hold4 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkp4b modop modon hold4 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrl4a vdd modop vss sky130_fd_pr__res_high_po w=1 l=5
xrl4b vdd modon vss sky130_fd_pr__res_high_po w=1 l=5

* ---------------------------------------------------------------- reset
* Pulls fo and modo low. 1 um overrides the keepers, and each load then
* carries about 0.9 mA while rst is asserted.
xrstfo fop rstbuf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrstmod modop rstbuf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends cml_div23
