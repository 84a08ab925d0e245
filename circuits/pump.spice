* ---------------------------------------------------------------------------
* pump.spice  steered charge pump with precharge, 5-bit current
* ---------------------------------------------------------------------------
.subckt pump vdd vss ib up upb dn dnb icode4 icode3 icode2 icode1 icode0 out

* -------------------- reference mirrors
* diode for the 25 uA from the bias cell, two 12.5 uA units
xnref      ib     ib     vss    vss  sky130_fd_pr__nfet_01v8   w=24    l=2     m=2   ad=6.96 as=6.96 pd=48.58 ps=48.58
* 25 uA into the PMOS diode, narrowed 4.6% to balance the pair at mid-window
xnpref     pbias  ib     vss    vss  sky130_fd_pr__nfet_01v8   w=22.9  l=2     m=2   ad=6.641 as=6.641 pd=46.38 ps=46.38
* PMOS diode, two units
xpref      pbias  pbias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=48    l=2     m=2   ad=13.92 as=13.92 pd=96.58 ps=96.58

* -------------------- code drivers
* minimum inverters, static code
xpcb0      cb0    icode0 vdd    vdd  sky130_fd_pr__pfet_01v8   w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xncb0      cb0    icode0 vss    vss  sky130_fd_pr__nfet_01v8   w=0.5   l=0.15        ad=0.145 as=0.145 pd=1.58 ps=1.58
xpct0      ct0    cb0    vdd    vdd  sky130_fd_pr__pfet_01v8   w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xnct0      ct0    cb0    vss    vss  sky130_fd_pr__nfet_01v8   w=0.5   l=0.15        ad=0.145 as=0.145 pd=1.58 ps=1.58
xpcb1      cb1    icode1 vdd    vdd  sky130_fd_pr__pfet_01v8   w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xncb1      cb1    icode1 vss    vss  sky130_fd_pr__nfet_01v8   w=0.5   l=0.15        ad=0.145 as=0.145 pd=1.58 ps=1.58
xpct1      ct1    cb1    vdd    vdd  sky130_fd_pr__pfet_01v8   w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xnct1      ct1    cb1    vss    vss  sky130_fd_pr__nfet_01v8   w=0.5   l=0.15        ad=0.145 as=0.145 pd=1.58 ps=1.58
xpcb2      cb2    icode2 vdd    vdd  sky130_fd_pr__pfet_01v8   w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xncb2      cb2    icode2 vss    vss  sky130_fd_pr__nfet_01v8   w=0.5   l=0.15        ad=0.145 as=0.145 pd=1.58 ps=1.58
xpct2      ct2    cb2    vdd    vdd  sky130_fd_pr__pfet_01v8   w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xnct2      ct2    cb2    vss    vss  sky130_fd_pr__nfet_01v8   w=0.5   l=0.15        ad=0.145 as=0.145 pd=1.58 ps=1.58
xpcb3      cb3    icode3 vdd    vdd  sky130_fd_pr__pfet_01v8   w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xncb3      cb3    icode3 vss    vss  sky130_fd_pr__nfet_01v8   w=0.5   l=0.15        ad=0.145 as=0.145 pd=1.58 ps=1.58
xpct3      ct3    cb3    vdd    vdd  sky130_fd_pr__pfet_01v8   w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xnct3      ct3    cb3    vss    vss  sky130_fd_pr__nfet_01v8   w=0.5   l=0.15        ad=0.145 as=0.145 pd=1.58 ps=1.58
xpcb4      cb4    icode4 vdd    vdd  sky130_fd_pr__pfet_01v8   w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xncb4      cb4    icode4 vss    vss  sky130_fd_pr__nfet_01v8   w=0.5   l=0.15        ad=0.145 as=0.145 pd=1.58 ps=1.58
xpct4      ct4    cb4    vdd    vdd  sky130_fd_pr__pfet_01v8   w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xnct4      ct4    cb4    vss    vss  sky130_fd_pr__nfet_01v8   w=0.5   l=0.15        ad=0.145 as=0.145 pd=1.58 ps=1.58

* -------------------- gate switches
* transmission gates pass the bias to a bit's gate line
xnsp0      pg0    ct0    pbias  vss  sky130_fd_pr__nfet_01v8   w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xpsp0      pg0    cb0    pbias  vdd  sky130_fd_pr__pfet_01v8   w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit off: gate line to vdd
xpop0      pg0    ct0    vdd    vdd  sky130_fd_pr__pfet_01v8   w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsn0      ng0    ct0    ib     vss  sky130_fd_pr__nfet_01v8   w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xpsn0      ng0    cb0    ib     vdd  sky130_fd_pr__pfet_01v8   w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit off: gate line to vss
xnon0      ng0    cb0    vss    vss  sky130_fd_pr__nfet_01v8   w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsp1      pg1    ct1    pbias  vss  sky130_fd_pr__nfet_01v8   w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xpsp1      pg1    cb1    pbias  vdd  sky130_fd_pr__pfet_01v8   w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xpop1      pg1    ct1    vdd    vdd  sky130_fd_pr__pfet_01v8   w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsn1      ng1    ct1    ib     vss  sky130_fd_pr__nfet_01v8   w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xpsn1      ng1    cb1    ib     vdd  sky130_fd_pr__pfet_01v8   w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xnon1      ng1    cb1    vss    vss  sky130_fd_pr__nfet_01v8   w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsp2      pg2    ct2    pbias  vss  sky130_fd_pr__nfet_01v8   w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xpsp2      pg2    cb2    pbias  vdd  sky130_fd_pr__pfet_01v8   w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xpop2      pg2    ct2    vdd    vdd  sky130_fd_pr__pfet_01v8   w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsn2      ng2    ct2    ib     vss  sky130_fd_pr__nfet_01v8   w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xpsn2      ng2    cb2    ib     vdd  sky130_fd_pr__pfet_01v8   w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xnon2      ng2    cb2    vss    vss  sky130_fd_pr__nfet_01v8   w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsp3      pg3    ct3    pbias  vss  sky130_fd_pr__nfet_01v8   w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xpsp3      pg3    cb3    pbias  vdd  sky130_fd_pr__pfet_01v8   w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xpop3      pg3    ct3    vdd    vdd  sky130_fd_pr__pfet_01v8   w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsn3      ng3    ct3    ib     vss  sky130_fd_pr__nfet_01v8   w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xpsn3      ng3    cb3    ib     vdd  sky130_fd_pr__pfet_01v8   w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xnon3      ng3    cb3    vss    vss  sky130_fd_pr__nfet_01v8   w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsp4      pg4    ct4    pbias  vss  sky130_fd_pr__nfet_01v8   w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xpsp4      pg4    cb4    pbias  vdd  sky130_fd_pr__pfet_01v8   w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xpop4      pg4    ct4    vdd    vdd  sky130_fd_pr__pfet_01v8   w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsn4      ng4    ct4    ib     vss  sky130_fd_pr__nfet_01v8   w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xpsn4      ng4    cb4    ib     vdd  sky130_fd_pr__pfet_01v8   w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xnon4      ng4    cb4    vss    vss  sky130_fd_pr__nfet_01v8   w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58

* -------------------- current sources, 12.5 uA a unit
* Units of 48/2 (PMOS) and 24/2 (NMOS) run near 0.1 V of saturation voltage, which
* keeps up in saturation at out = 1.45 V and vdd = 1.71 V. The length sets the output
* resistance, and so the mismatch across the window.
xpsrc4     pu     pg4    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=48    l=2     m=16  ad=13.92 as=13.92 pd=96.58 ps=96.58
xpsrc3     pu     pg3    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=48    l=2     m=8   ad=13.92 as=13.92 pd=96.58 ps=96.58
xpsrc2     pu     pg2    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=48    l=2     m=4   ad=13.92 as=13.92 pd=96.58 ps=96.58
xpsrc1     pu     pg1    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=48    l=2     m=2   ad=13.92 as=13.92 pd=96.58 ps=96.58
xpsrc0     pu     pg0    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=48    l=2           ad=13.92 as=13.92 pd=96.58 ps=96.58
xnsrc4     nd     ng4    vss    vss  sky130_fd_pr__nfet_01v8   w=24    l=2     m=16  ad=6.96 as=6.96 pd=48.58 ps=48.58
xnsrc3     nd     ng3    vss    vss  sky130_fd_pr__nfet_01v8   w=24    l=2     m=8   ad=6.96 as=6.96 pd=48.58 ps=48.58
xnsrc2     nd     ng2    vss    vss  sky130_fd_pr__nfet_01v8   w=24    l=2     m=4   ad=6.96 as=6.96 pd=48.58 ps=48.58
xnsrc1     nd     ng1    vss    vss  sky130_fd_pr__nfet_01v8   w=24    l=2     m=2   ad=6.96 as=6.96 pd=48.58 ps=48.58
xnsrc0     nd     ng0    vss    vss  sky130_fd_pr__nfet_01v8   w=24    l=2           ad=6.96 as=6.96 pd=48.58 ps=48.58

* -------------------- switches and precharge devices
* low threshold and 40 um: about 30 mV drop at 200 uA with out = 1.45 V
xpup       out    upb    pu     vdd  sky130_fd_pr__pfet_01v8_lvt w=40    l=0.35        ad=11.6 as=11.6 pd=80.58 ps=80.58
* precharge: holds pu at the dump level while up is off, same size as the switch
xppre      dump   up     pu     vdd  sky130_fd_pr__pfet_01v8_lvt w=40    l=0.35        ad=11.6 as=11.6 pd=80.58 ps=80.58
* The down pair mirrors the up pair: a low-threshold device with a large gate that
* conducts only near the top of its swing. The width sets the balance of the up and
* down windows (about 0.35 fC a cycle for every um), and 50 um holds the net charge
* at aligned edges within 1 fC of zero.
xndn       out    dn     nd     vss  sky130_fd_pr__nfet_01v8_lvt w=50    l=0.35        ad=14.5 as=14.5 pd=100.6 ps=100.6
* precharge, same size as the switch
xnpre      dump   dnb    nd     vss  sky130_fd_pr__nfet_01v8_lvt w=50    l=0.35        ad=14.5 as=14.5 pd=100.6 ps=100.6
* Small dummies on the rails complete each line's load, NMOS on the up lines and
* PMOS on the down lines. A large PMOS dummy would hold dn slow over most of its
* swing and open the down switch about 15 ps early.
xdup       vss    up     vss    vss  sky130_fd_pr__nfet_01v8   w=15    l=0.15        ad=4.35 as=4.35 pd=30.58 ps=30.58
xdupb      vss    upb    vss    vss  sky130_fd_pr__nfet_01v8   w=15    l=0.15        ad=4.35 as=4.35 pd=30.58 ps=30.58
xddn       vdd    dn     vdd    vdd  sky130_fd_pr__pfet_01v8   w=15    l=0.15        ad=4.35 as=4.35 pd=30.58 ps=30.58
xddnb      vdd    dnb    vdd    vdd  sky130_fd_pr__pfet_01v8   w=15    l=0.15        ad=4.35 as=4.35 pd=30.58 ps=30.58

* -------------------- dump follower
* Complementary pairs hold dump at the level of out, so that pu and nd see no step when
* the switches change over. The follower also carries the up/down mismatch while both
* are off, and its offset times the 0.7 pF on pu and nd reaches out each cycle. With
* 25 uA tails the offset ran from -11 mV at ss to +6 mV at ff, 12 fC a cycle apart.
* Tails of about 100 uA and devices four times as wide hold it within a few mV.
* L = 0.5 gives about 100 uA from the 25 uA diodes with a quarter of their gate area
xntail     tn     ib     vss    vss  sky130_fd_pr__nfet_01v8   w=24    l=0.5   m=2   ad=6.96 as=6.96 pd=48.58 ps=48.58
* NMOS pair, upper half of the window
xna1       fa     out    tn     vss  sky130_fd_pr__nfet_01v8_lvt w=16    l=0.5         ad=4.64 as=4.64 pd=32.58 ps=32.58
xna2       dump   dump   tn     vss  sky130_fd_pr__nfet_01v8_lvt w=16    l=0.5         ad=4.64 as=4.64 pd=32.58 ps=32.58
xpa1       fa     fa     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=16    l=0.5         ad=4.64 as=4.64 pd=32.58 ps=32.58
xpa2       dump   fa     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=16    l=0.5         ad=4.64 as=4.64 pd=32.58 ps=32.58
* same for the PMOS tail
xptail     tp     pbias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=48    l=0.5   m=2   ad=13.92 as=13.92 pd=96.58 ps=96.58
* PMOS pair, lower half
xpb1       fb     out    tp     vdd  sky130_fd_pr__pfet_01v8_lvt w=32    l=0.5         ad=9.28 as=9.28 pd=64.58 ps=64.58
xpb2       dump   dump   tp     vdd  sky130_fd_pr__pfet_01v8_lvt w=32    l=0.5         ad=9.28 as=9.28 pd=64.58 ps=64.58
xnb1       fb     fb     vss    vss  sky130_fd_pr__nfet_01v8   w=8     l=0.5         ad=2.32 as=2.32 pd=16.58 ps=16.58
xnb2       dump   fb     vss    vss  sky130_fd_pr__nfet_01v8   w=8     l=0.5         ad=2.32 as=2.32 pd=16.58 ps=16.58
* 0.85 pF holds dump through the switching and sets the follower's dominant pole
xcdump     dump   vss    sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends pump
