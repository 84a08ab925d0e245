* ---------------------------------------------------------------------------
* cml_to_cmos.spice  CML to rail-level converter
* ---------------------------------------------------------------------------
.subckt cml_to_cmos vdd vss ip in out

* ---------------------------------------------------------------- input pair
* The cell has no bias port. The tail is a long device with its gate at vdd,
* which runs in triode near 250 uA (170 uA at ss) with the pair sources
* about 0.4 V up.
xtail tail vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt 3 um, switches the tail with the 0.6 V CML swing
xinp loada ip tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinn loadb in tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* diode loads 2 um, low impedance keeps the first pole above 2 GHz
xloada loada loada vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadb loadb loadb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- push-pull stage
* 1:2 mirrors, 500 uA into the summing node at full steering
xsrc mix loada vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirp fold loadb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfold fold fold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink mix fold vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- output
* small first inverter keeps the summing node fast, 3x second one drives
* a cell clock input and a wire
xinv1n mixb mix vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv1p mixb mix vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xinv2n out mixb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv2p out mixb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends cml_to_cmos
