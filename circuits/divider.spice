* ---------------------------------------------------------------------------
* divider.spice  2/3-cell divider chain with ratio register
* ---------------------------------------------------------------------------
.subckt divider vdd vss ib1 ib2 rst clkp clkn d3 d2 d1 d0 div

* ---------------------------------------------------------------- CML cells
* Four 2/3 cells with the first two in current-mode logic, after section 2.3
* of "A Fully Integrated I/Q Integer-N Frequency Synthesizer for Bluetooth and
* A Research In Sub-Harmonic Mixer for Wireless Application in 0.25 um CMOS".
xcell1 vdd vss ib1 rst clkp clkn mod2p mod2n q0 fo1p fo1n mod1p mod1n cml_div23
xcell2 vdd vss ib2 rst fo1p fo1n vdd mod3b q1 fo2p fo2n mod2p mod2n cml_div23
xconvclk vdd vss fo2p fo2n fo2c cml_to_cmos
* Cell 3 is clocked on the falling edge of fo2, so the modulus from cell 3
* has two cycles of cell 2's clock to reach its end-of-cycle latch rather than
* one. The NOR holds clk3 low during reset, so that the masters of cell 3
* are transparent and it starts from a known state. NOR2 at the converter's
* output drive, 4x series pull-up.
xclk3na clk3 fo2c vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xclk3nb clk3 rst vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xclk3pb clk3top rst vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xclk3pa clk3 fo2c clk3top vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* Cell 2 reads only the inverted modulus input, and cell 3 gives the true
* one. The unused true input is tied high to keep load off mod3, whose
* loop from the fall of fo2 must close within four input cycles.
xmod3invn mod3b mod3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmod3invp mod3b mod3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* ---------------------------------------------------------------- CMOS cells
xcell3 vdd vss rst clk3 mod4 q2 fo3 mod3 cmos_div23
xcell4 vdd vss rst fo3 vdd q3 fo4 mod4 cmos_div23

* ---------------------------------------------------------------- ratio register
* The logic changes d on the falling reference edge, half a period before
* a div edge. The register is clocked by mod3, four to five input cycles
* before div, because cells 1 and 2 read their bits one input cycle after div
* and a load on div itself would race that read. A change of d therefore
* sets the period that starts at the next div edge, two div edges in all,
* for every bit.
xlatch vdd vss mod3 rst d3 d2 d1 d0 q3 q2 q1 q0 prog_latch

* ---------------------------------------------------------------- output
* div rises on the modulus output of cell 1, which the input clock retimes,
* and falls when fo of cell 4 rises, 8 to 11 input cycles later.
xconvdiv vdd vss mod1p mod1n mod1c cml_to_cmos
* set side, minimum NOR2 with 2x series pull-up
xsetna divb mod1c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsetnb divb divq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsetpa settop mod1c vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsetpb divb divq settop vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* reset side, minimum NOR3 with 3x series pull-up, rst clears div
xresna divq fo4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xresnb divq rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xresnc divq divb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrespa restop1 fo4 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xrespb restop2 rst restop1 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xrespc divq divb restop2 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* 4x output inverter for the PFD, the sampling flop and their wire
xdivoutn div divb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdivoutp div divb vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* ---------------------------------------------------------------- wire loads
* about 2 fF for every 10 um of estimated route
cwfo1p fo1p vss 6f
cwfo1n fo1n vss 6f
cwmod2p mod2p vss 6f
cwmod2n mod2n vss 6f
cwclk3 clk3 vss 4f
cwmod3 mod3 vss 10f
cwmod1c mod1c vss 4f
cwfo4 fo4 vss 4f
cwq3 q3 vss 10f
cwq2 q2 vss 10f
cwq1 q1 vss 10f
cwq0 q0 vss 10f

.ends divider
