* ---------------------------------------------------------------------------
* qvco.spice  complementary LC quadrature oscillator core
* ---------------------------------------------------------------------------
.subckt qvco vdd vss vctrl band3 band2 band1 band0 ib ip in qp qn lp1 ln1 lp2 ln2
+ wp=120 wn=48 wc=24 mcore=36 mcpl=24 rlag=1.5 clag=4 wvar=6 mvar=18 ccouple=19 cunit=6.2 cfix=19.8

* ---------------------------------------------------------------- tail bias
* The mirror gates sit behind an RC so that tail ripple stays off ib. The resistor is
* about 1.5 kOhm against the tails' 4 pF of gate, so that the charge pushed through their
* overlap while the tanks start up is gone within about 10 ns.
xmbias  ib     ib     vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 mult=2 m=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
xrbias  ib     nbias  vss sky130_fd_pr__res_high_po w=0.69 l=2
xcbias  nbias  vss    sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xmti    taili  nbias  vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 mult={mcore} m={mcore} ad=2.32 as=2.32 pd=16.6 ps=16.6
xmtq    tailq  nbias  vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 mult={mcore} m={mcore} ad=2.32 as=2.32 pd=16.6 ps=16.6
xmtci   tailci nbias  vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 mult={mcpl} m={mcpl} ad=2.32 as=2.32 pd=16.6 ps=16.6
xmtcq   tailcq nbias  vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 mult={mcpl} m={mcpl} ad=2.32 as=2.32 pd=16.6 ps=16.6

* ---------------------------------------------------------------- I core
xmpi1   ip  in  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 nf=24 ad={wp*0.0725} as={wp*0.0725} pd={wp*1.2} ps={wp*1.2}
xmpi2   in  ip  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 nf=24 ad={wp*0.0725} as={wp*0.0725} pd={wp*1.2} ps={wp*1.2}
xmni1   ip  in  taili vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf=12 ad={wn*0.0725} as={wn*0.0725} pd={wn*1.2} ps={wn*1.2}
xmni2   in  ip  taili vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf=12 ad={wn*0.0725} as={wn*0.0725} pd={wn*1.2} ps={wn*1.2}

* ---------------------------------------------------------------- Q core
xmpq1   qp  qn  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 nf=24 ad={wp*0.0725} as={wp*0.0725} pd={wp*1.2} ps={wp*1.2}
xmpq2   qn  qp  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 nf=24 ad={wp*0.0725} as={wp*0.0725} pd={wp*1.2} ps={wp*1.2}
xmnq1   qp  qn  tailq vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf=12 ad={wn*0.0725} as={wn*0.0725} pd={wn*1.2} ps={wn*1.2}
xmnq2   qn  qp  tailq vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf=12 ad={wn*0.0725} as={wn*0.0725} pd={wn*1.2} ps={wn*1.2}

* ---------------------------------------------------------------- coupling
* The gates see the other tank through an RC lag, so only the sequence
* with Q leading I has gain. Q drives I with a sign inversion.
xrlqp   qp  gqp vss sky130_fd_pr__res_high_po w=0.69 l={rlag}
xrlqn   qn  gqn vss sky130_fd_pr__res_high_po w=0.69 l={rlag}
xrlip   ip  gip vss sky130_fd_pr__res_high_po w=0.69 l={rlag}
xrlin   in  gin vss sky130_fd_pr__res_high_po w=0.69 l={rlag}
xclqp   gqp vss sky130_fd_pr__cap_mim_m3_1 w={clag} l={clag}
xclqn   gqn vss sky130_fd_pr__cap_mim_m3_1 w={clag} l={clag}
xclip   gip vss sky130_fd_pr__cap_mim_m3_1 w={clag} l={clag}
xclin   gin vss sky130_fd_pr__cap_mim_m3_1 w={clag} l={clag}
xmci1   in  gqp tailci vss sky130_fd_pr__nfet_01v8_lvt w={wc} l=0.15 nf=6 ad={wc*0.0725} as={wc*0.0725} pd={wc*1.2} ps={wc*1.2}
xmci2   ip  gqn tailci vss sky130_fd_pr__nfet_01v8_lvt w={wc} l=0.15 nf=6 ad={wc*0.0725} as={wc*0.0725} pd={wc*1.2} ps={wc*1.2}
xmcq1   qp  gip tailcq vss sky130_fd_pr__nfet_01v8_lvt w={wc} l=0.15 nf=6 ad={wc*0.0725} as={wc*0.0725} pd={wc*1.2} ps={wc*1.2}
xmcq2   qn  gin tailcq vss sky130_fd_pr__nfet_01v8_lvt w={wc} l=0.15 nf=6 ad={wc*0.0725} as={wc*0.0725} pd={wc*1.2} ps={wc*1.2}

* ---------------------------------------------------------------- varactors
* The varactor gates are ac coupled. Half of them are held at 0.45 vdd and
* half at 0.75 vdd, so that the C-V curves overlap into a wide, nearly
* straight tuning curve whatever the tank's common mode.
* The ladder is about 4 kOhm (0.8 mW), so that the charge that the gates take while the
* tanks start up leaves the bias within about 10 ns. At 110 kOhm the bias and every
* tuning curve drifted for over 200 ns.
xrvtop  vdd     vbiashi vss sky130_fd_pr__res_high_po w=1.41 l=3.1
xrvmid  vbiashi vbiaslo vss sky130_fd_pr__res_high_po w=1.41 l=4.0
xrvbot  vbiaslo vss     vss sky130_fd_pr__res_high_po w=1.41 l=6.6
xcvhi   vbiashi vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcvlo   vbiaslo vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xvarip  vss vctrl vbiaslo vbiashi ip qvco_varactor wvar={wvar} mvar={mvar} ccouple={ccouple}
xvarin  vss vctrl vbiaslo vbiashi in qvco_varactor wvar={wvar} mvar={mvar} ccouple={ccouple}
xvarqp  vss vctrl vbiaslo vbiashi qp qvco_varactor wvar={wvar} mvar={mvar} ccouple={ccouple}
xvarqn  vss vctrl vbiaslo vbiashi qn qvco_varactor wvar={wvar} mvar={mvar} ccouple={ccouple}

* keeps the varactors' twice-carrier ripple off the loop filter
xcvctrl vctrl vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18

* ---------------------------------------------------------------- fixed tank capacitance
xcfi    ip  in  sky130_fd_pr__cap_mim_m3_1 w={cfix} l={cfix}
xcfq    qp  qn  sky130_fd_pr__cap_mim_m3_1 w={cfix} l={cfix}

* ---------------------------------------------------------------- band bank
xbank0  vdd vss band0 ip in qp qn qvco_bit weight=1 cunit={cunit}
xbank1  vdd vss band1 ip in qp qn qvco_bit weight=2 cunit={cunit}
xbank2  vdd vss band2 ip in qp qn qvco_bit weight=4 cunit={cunit}
xbank3  vdd vss band3 ip in qp qn qvco_bit weight=8 cunit={cunit}

* ---------------------------------------------------------------- coil routes
* lp1/ln1 and lp2/ln2 are the coil pads of the I and Q tanks. Each joins its
* tank node (ip, in, qp, qn) through 40 um of metal 5.
rwip    ip  lp1 sky130_fd_pr__res_generic_m5 w=10 l=40
rwin    in  ln1 sky130_fd_pr__res_generic_m5 w=10 l=40
rwqp    qp  lp2 sky130_fd_pr__res_generic_m5 w=10 l=40
rwqn    qn  ln2 sky130_fd_pr__res_generic_m5 w=10 l=40
.ends qvco

* the varactors of one tank node, in two halves on their own gate bias
* The 3.6 kOhm gate resistors settle the gates against their coupling plates in about 3 ns.
.subckt qvco_varactor vss vctrl biaslo biashi tank wvar=6 mvar=18 ccouple=19
xcclo   tank glo sky130_fd_pr__cap_mim_m3_1 w={ccouple} l={ccouple}
xcchi   tank ghi sky130_fd_pr__cap_mim_m3_1 w={ccouple} l={ccouple}
xrglo   glo biaslo vss sky130_fd_pr__res_high_po w=0.35 l=4
xrghi   ghi biashi vss sky130_fd_pr__res_high_po w=0.35 l=4
xvlo    glo vctrl vss sky130_fd_pr__cap_var_lvt w={wvar} l=0.5 vm={mvar/2}
xvhi    ghi vctrl vss sky130_fd_pr__cap_var_lvt w={wvar} l=0.5 vm={mvar/2}
.ends qvco_varactor

* one bank bit for both tanks; a set bit opens the switch, so a higher code
* gives a higher frequency
.subckt qvco_bit vdd vss band ip in qp qn weight=1 cunit=4.5
xmpa    off band vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmna    off band vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpb    on  off  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnb    on  off  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcip    ip  si  sky130_fd_pr__cap_mim_m3_1 w={cunit} l={cunit} mult={weight} m={weight}
xcin    in  sin sky130_fd_pr__cap_mim_m3_1 w={cunit} l={cunit} mult={weight} m={weight}
xcqp    qp  sq  sky130_fd_pr__cap_mim_m3_1 w={cunit} l={cunit} mult={weight} m={weight}
xcqn    qn  sqn sky130_fd_pr__cap_mim_m3_1 w={cunit} l={cunit} mult={weight} m={weight}
xmsi    si  off sin vss sky130_fd_pr__nfet_01v8 w={8*weight} l=0.15 nf={2*weight} ad={weight*0.58} as={weight*0.87} pd={weight*5.16} ps={weight*7.74}
xmsq    sq  off sqn vss sky130_fd_pr__nfet_01v8 w={8*weight} l=0.15 nf={2*weight} ad={weight*0.58} as={weight*0.87} pd={weight*5.16} ps={weight*7.74}
xrsi    si  on  vss sky130_fd_pr__res_high_po w=0.35 l=20
xrsin   sin on  vss sky130_fd_pr__res_high_po w=0.35 l=20
xrsq    sq  on  vss sky130_fd_pr__res_high_po w=0.35 l=20
xrsqn   sqn on  vss sky130_fd_pr__res_high_po w=0.35 l=20
.ends qvco_bit
