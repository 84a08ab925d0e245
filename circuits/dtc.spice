* ---------------------------------------------------------------------------
* dtc.spice  7-bit delay converter with bang-bang sampling flop
* ---------------------------------------------------------------------------
.subckt dtc vdd vss in code6 code5 code4 code3 code2 code1 code0 trim5 trim4 trim3 trim2 trim1 trim0 div out sign

* ---------- delay stage ---------------------------------------------------
* The pull-down sets the full scale against the 127-unit bank (about 480 ps at ff). The
* pull-up is over four times as wide because x must be back within a few mV of vdd by the
* next rising edge, or each delay carries part of the previous code.
xdrive_n   x      in     vss    vss  sky130_fd_pr__nfet_01v8  w=2.25  l=0.15  ad=0.6525  as=0.6525  pd=5.08   ps=5.08
xdrive_p   x      in     vdd    vdd  sky130_fd_pr__pfet_01v8  w=10    l=0.15  ad=2.9     as=2.9     pd=20.58  ps=20.58

* Every load is one unit (3.1 fF MIM, transmission gate, precharge pfet) repeated 2^k times,
* so the bits scale exactly. An idle unit is held at vdd, where x sits when the logic moves the
* code, so a unit that joins while x rises pushes x the same way and makes no extra edge.
* The switches are twice minimum. At minimum their RC filtered the unit's own load whenever x
* fell fast, and the steps at low codes were half those at the top.

* fixed pedestal of 32 units, so that x falls slowly against the unit RC even at code 0
xpedestal  x      vss    sky130_fd_pr__cap_mim_m3_1  w=1.1 l=1.1 m=32
* bit 6, 64 units
xsw6_n     x      on6    f6     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   m=64
xsw6_p     x      off6   f6     vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   m=64
xpre6      f6     on6    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=64
xcap6      f6     vss    sky130_fd_pr__cap_mim_m3_1  w=1.1 l=1.1 m=64
* bit 5, 32 units
xsw5_n     x      on5    f5     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   m=32
xsw5_p     x      off5   f5     vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   m=32
xpre5      f5     on5    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=32
xcap5      f5     vss    sky130_fd_pr__cap_mim_m3_1  w=1.1 l=1.1 m=32
* bit 4, 16 units
xsw4_n     x      on4    f4     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   m=16
xsw4_p     x      off4   f4     vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   m=16
xpre4      f4     on4    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=16
xcap4      f4     vss    sky130_fd_pr__cap_mim_m3_1  w=1.1 l=1.1 m=16
* bit 3, 8 units
xsw3_n     x      on3    f3     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   m=8
xsw3_p     x      off3   f3     vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   m=8
xpre3      f3     on3    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=8
xcap3      f3     vss    sky130_fd_pr__cap_mim_m3_1  w=1.1 l=1.1 m=8
* bit 2, 4 units
xsw2_n     x      on2    f2     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   m=4
xsw2_p     x      off2   f2     vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   m=4
xpre2      f2     on2    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=4
xcap2      f2     vss    sky130_fd_pr__cap_mim_m3_1  w=1.1 l=1.1 m=4
* bit 1, 2 units
xsw1_n     x      on1    f1     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   m=2
xsw1_p     x      off1   f1     vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   m=2
xpre1      f1     on1    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=2
xcap1      f1     vss    sky130_fd_pr__cap_mim_m3_1  w=1.1 l=1.1 m=2
* bit 0, 1 unit
xsw0_n     x      on0    f0     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xsw0_p     x      off0   f0     vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xpre0      f0     on0    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xcap0      f0     vss    sky130_fd_pr__cap_mim_m3_1  w=1.1 l=1.1

* ---------- code drivers --------------------------------------------------
* Each pair is scaled to the gates of its bit (1 to 8 times) so every bit settles within
* about 150 ps and the first stage stays a light load on the logic.
* bit 6
xcode6_n   off6   code6  vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=4
xcode6_p   off6   code6  vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   m=4
xon6_n     on6    off6   vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=8
xon6_p     on6    off6   vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   m=8
* bit 5
xcode5_n   off5   code5  vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=2
xcode5_p   off5   code5  vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   m=2
xon5_n     on5    off5   vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=4
xon5_p     on5    off5   vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   m=4
* bit 4
xcode4_n   off4   code4  vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xcode4_p   off4   code4  vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xon4_n     on4    off4   vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=2
xon4_p     on4    off4   vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   m=2
* bit 3
xcode3_n   off3   code3  vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xcode3_p   off3   code3  vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xon3_n     on3    off3   vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xon3_p     on3    off3   vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
* bit 2
xcode2_n   off2   code2  vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xcode2_p   off2   code2  vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xon2_n     on2    off2   vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xon2_p     on2    off2   vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
* bit 1
xcode1_n   off1   code1  vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xcode1_p   off1   code1  vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xon1_n     on1    off1   vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xon1_p     on1    off1   vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
* bit 0
xcode0_n   off0   code0  vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xcode0_p   off0   code0  vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xon0_n     on0    off0   vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xon0_p     on0    off0   vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26

* ---------- output inverters ----------------------------------------------
* smallest first stage to keep its gate off x
xout1_n    y1     x      vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xout1_p    y1     x      vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
* fanout of about 2.5 each to the PFD input, the flop buffer and the wire (about 20 fF)
xout2_n    y2     y1     vss    vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xout2_p    y2     y1     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94   ps=3.94
xout3_n    out    y2     vss    vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58
xout3_p    out    y2     vdd    vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.16    as=1.16    pd=8.58   ps=8.58

* ---------- flop input buffers --------------------------------------------
* The two paths are identical apart from their gate capacitor banks of 79 units each. The out
* path carries the 6-bit trim bank and 16 units held on, and the div path two units on and 77
* off. An on unit adds 0.7 to 0.9 ps at tt. The 16 held units put trim 32 at a divider edge
* about 12 ps behind the DTC output, because the loop settles with the divider that far behind
* at ss and ff and the trim then reached its top there; the trim spans about -21 to +26 ps
* around that point, for the loop's static offset with mismatch.
* first stage sized so one trim unit adds about 1 ps, second stage minimum
xbufa1_n   a1     out    vss    vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xbufa1_p   a1     out    vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94   ps=3.94
xbufa2_n   a      a1     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xbufa2_p   a      a1     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xbufb1_n   b1     div    vss    vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xbufb1_p   b1     div    vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94   ps=3.94
xbufb2_n   b      b1     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xbufb2_p   b      b1     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26

* Trim units are minimum nfet gate capacitors whose channel is tied low (on) or high (off) by
* the trim driver. Only the on units are inverted while a1 falls through mid-rail.
xtrim5     t5     a1     t5     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=32
xtrim4     t4     a1     t4     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=16
xtrim3     t3     a1     t3     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=8
xtrim2     t2     a1     t2     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=4
xtrim1     t1     a1     t1     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=2
xtrim0     t0     a1     t0     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xtrimheld  vss    a1     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=16
* fixed match on the div path, same unit
xmatchon   vss    b1     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=2
xmatchoff  vdd    b1     vdd    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=77
* trim drivers, minimum because the bits are static
xtdrv5_n   t5     trim5  vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xtdrv5_p   t5     trim5  vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xtdrv4_n   t4     trim4  vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xtdrv4_p   t4     trim4  vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xtdrv3_n   t3     trim3  vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xtdrv3_p   t3     trim3  vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xtdrv2_n   t2     trim2  vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xtdrv2_p   t2     trim2  vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xtdrv1_n   t1     trim1  vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xtdrv1_p   t1     trim1  vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xtdrv0_n   t0     trim0  vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xtdrv0_p   t0     trim0  vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26

* ---------- arbiter -------------------------------------------------------
* Cross-coupled NAND pair. na falls when out leads and nb falls when div leads. Both gates
* are equal, at twice minimum for a short regeneration time constant.
xnanda_pa  na     a      vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xnanda_pb  na     nb     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xnanda_na  na     a      sa     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xnanda_nb  sa     nb     vss    vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xnandb_pb  nb     b      vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xnandb_pa  nb     na     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xnandb_nb  nb     b      sb     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xnandb_na  sb     na     vss    vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
* dummy inverter on na, matching the capture input on nb
xdummy_n   nd     na     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xdummy_p   nd     na     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26

* ---------- capture flop --------------------------------------------------
* The capture clock is div delayed by four minimum stages (about 100 ps), so the arbiter has
* settled before its result is taken. Div stays high for half a divider cycle.
xdelay1_n  d1     b      vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xdelay1_p  d1     b      vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xdelay2_n  d2     d1     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xdelay2_p  d2     d1     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xdelay3_n  d3     d2     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xdelay3_p  d3     d2     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xdelay4_n  ck     d3     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xdelay4_p  ck     d3     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xckb_n     ckb    ck     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xckb_p     ckb    ck     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26

* master, open while ck is low, minimum devices
xmpass_n   nb     ckb    m      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xmpass_p   nb     ck     m      vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xminv_n    mb     m      vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xminv_p    mb     m      vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
* keeper with long gates so the pass gate always wins
xmkeep_n   mk     mb     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xmkeep_p   mk     mb     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xmhold_n   mk     ck     m      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xmhold_p   mk     ckb    m      vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* slave, open while ck is high, same sizes as the master
xspass_n   mb     ck     s      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xspass_p   mb     ckb    s      vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xsinv_n    sq     s      vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xsinv_p    sq     s      vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xskeep_n   sk     sq     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xskeep_p   sk     sq     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xshold_n   sk     ckb    s      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xshold_p   sk     ck     s      vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* sign follows nb and is high when div lags out, twice minimum for the logic wire
xsign_n    sign   s      vss    vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xsign_p    sign   s      vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94   ps=3.94
.ends dtc
