* ---------------------------------------------------------------------------
* oscillator.spice  QVCO with coils, LO buffers and divider taps
* ---------------------------------------------------------------------------
* Each buffer and tap inverts, so each takes the opposite tank node and its
* output is in phase with the port that it is named after.
.subckt oscillator vdd vss vctrl band3 band2 band1 band0 ib lo_ip lo_in lo_qp lo_qn tap_p tap_n
xcore vdd vss vctrl band3 band2 band1 band0 ib ip in qp qn lp1 ln1 lp2 ln2 qvco

* ---------------------------------------------------------------- coils
* each tank coil is two halves in series; the middle is the tank's ac ground
xcoil1a lp1 mid1 coil
xcoil1b mid1 ln1 coil
xcoil2a lp2 mid2 coil
xcoil2b mid2 ln2 coil

* ---------------------------------------------------------------- LO buffers
xbufip vdd vss in lo_ip lo_buffer
xbufin vdd vss ip lo_in lo_buffer
xbufqp vdd vss qn lo_qp lo_buffer
xbufqn vdd vss qp lo_qn lo_buffer

* ---------------------------------------------------------------- divider taps
xtapp  vdd vss in tap_p div_tap
xtapn  vdd vss ip tap_n div_tap
xtapqp vdd vss qn tap_qp div_tap
xtapqn vdd vss qp tap_qn div_tap
.ends oscillator
