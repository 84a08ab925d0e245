# Pump static offset

## 1. Design

Each pump source is steered between its switch to out and a precharge device to dump.
With the divider and reference edges aligned, two effects leave a net charge on out every
cycle. The dump follower's offset from out is carried onto out by the 0.7 pF of pu and nd
each time a switch closes. The up and down switches also conduct for windows of different
length, because the four drive lines reach the switch thresholds at different times. The
first design delivered 17 fC a cycle at tt, 14 fC at ss and 18 fC at ff, which the loop
cancelled with a static offset of about -55 ps.

The follower now runs on about 100 uA a side with devices four times as wide, which keeps
dump within a few mV of out at every corner. The down switch pair is the mirror image of the
up pair: a low-threshold device with a large gate that conducts only near the top of its
swing, with small PMOS dummies on the down lines in place of the large ones. Its width and
the transmission gates in the detector's output drivers set the balance of the two windows.

The changed devices are listed below.

| Cell | Device | Was | Is |
|---|---|---|---|
| pump | xndn, xnpre | nfet_01v8 15/0.15 | nfet_01v8_lvt 50/0.35 |
| pump | xddn, xddnb | pfet_01v8_lvt 40/0.35 | pfet_01v8 15/0.15 |
| pump | xntail, xptail | L = 2, 25 uA | L = 0.5, about 100 uA |
| pump | xna1, xna2, xpa1, xpa2 | 4/0.5 | 16/0.5 |
| pump | xpb1, xpb2 / xnb1, xnb2 | 8/0.5 / 2/0.5 | 32/0.5 / 8/0.5 |
| pump | xnpref | 22.75/2 | 22.9/2 |
| pfd | xnoupt, xpoupt, xnodnt, xpodnt | 5/10 | 4/8 |

The ports, the precharge principle and the 32/16 output drivers are unchanged.

## 2. Results

The bench figures below are at code 16, from `CORNER=<corner> python3 -m natiq.benches.pump`.
The net charge is taken at aligned edges, and the static offset is the divider-to-reference
time at which the charge a cycle is zero. It is interpolated between the phase run's points
and one more point from the lock run, which is placed at the first estimate.

| Figure | Unit | tt | ss | ff | Before (tt, ss, ff) |
|---|---|---|---|---|---|
| net_charge_fc | fC | -0.20 | -0.68 | -0.20 | 17, 14, 18 |
| static_offset_ps | ps | 0.9 | 3.0 | 0.3 | about -55 in the loop |
| small_gain_ratio | | 1.26 | 1.12 | 1.30 | 1.27, 1.04, 1.38 |
| reset_ps | ps | 272 | 364 | 193 | 249, 335, 175 |
| iup_ua, idn_ua | uA | 204.8, 205.8 | 191.9, 195.3 | 214.5, 212.0 | 203.4, 204.7 at tt |
| mismatch_pct | % | 6.8 | 9.2 | 9.4 | 6.0, 8.6, 8.7 |
| ref_spur_dbc | dBc | -92.8 | -96.1 | -92.0 | -96.7, -103.7, -91.2 |
| power_mw | mW | 1.16 | 1.01 | 1.32 | 0.89, 0.81, 0.97 |
| CPU time of the bench | s | 58 | 60 | 63 | 70, 67, 77 |

The code 1 and code 31 currents moved by under 2%. The worst mismatch over the window rose
by 0.6 to 0.8 points. The wider down switch drops less, so nd sits higher and the down
sources give about 1% more current at the top of the window. xnpref was widened by 0.7% to
split that between the two ends of the window.

## 3. Cause

With ideal complementary drive (linear edges of 40 to 120 ps, pairs crossing at mid-rail)
and out held at 0.9 V, the pump with the wider follower delivers 0.2 to 0.4 fC a cycle at tt. Replaying the
detector's own four waveforms (attempt 5a below) into the same pump gives 11.3 fC, and
replacing only dn by an ideal edge at the same mid-rail times removes 7.5 fC of it. The large
PMOS dummy on dn kept that line slow below 1.35 V, and its fast start from the top opened the
down switch about 15 ps earlier than an ideal edge would.

The charge responds to the timing of single edges as follows (tt, out held at 0.9 V, ideal
80 ps edges, each edge moved 20 ps later on its own).

| Edge | Device it drives | Charge per ps of delay |
|---|---|---|
| up rising | up precharge turns off | -0.12 fC |
| upb falling | up switch turns on | -0.10 fC |
| upb rising | up switch turns off | +0.24 fC |
| dn rising | down switch turns on | +0.10 fC |
| dn falling | down switch turns off | -0.21 fC |
| dnb falling | down precharge turns off | +0.17 fC |
| up falling, dnb rising | precharge turns on | none |

The follower's offset (dump minus out with both switches off, out at 0.9 V) is given below.
In the first design it moved by 18 mV between ss and ff, which is 12 fC a cycle on 0.7 pF, and
no timing change could remove a spread that follows the follower.

| Follower | tt | ss | ff |
|---|---|---|---|
| 25 uA tails | -2.7 mV | -11.5 mV | +6.4 mV |
| 100 uA tails, four times wider | +1.6 mV | -2.1 mV | +5.1 mV |

## 4. Attempts

The attempts were judged in a six-cycle run of bias, detector and pump with aligned edges.
Up to attempt 6 the output was held at 0.9 V by a source. For the first design this agreed
with the loop filter within 1 fC, but once the follower was widened it read 6 to 8 fC a cycle
more positive (+5.8 fC against -0.3 fC at tt for the final netlist). The cause was not pinned
down, and a four times larger dump capacitor did not bring the two closer. Attempt 7 therefore
used the loop filter, as the bench does. The figures are the net charge a cycle in fC.

| No. | Change | tt | ss | ff | Kept |
|---|---|---|---|---|---|
| 0 | first design | 16.6 | 12.8 | 19.5 | |
| 1 | detector gates 3/6, nothing else | 9.6 | 4.9 | 13.0 | no |
| 2 | overlapping drive: up pair 16/32, down pair 64/8 drivers | 14.6 | | | no |
| 3 | low-threshold down switch, 15/0.15 | 12.3 | 7.2 | 17.7 | no |
| 4 | follower with 100 uA tails | 18.9 | 17.7 | 18.3 | yes |
| 5a | 4 with gates 3/6 | 11.5 | 9.3 | 11.6 | no |
| 5b | 4 with gates 1.5/3 and complement inverters 16/8 | 3.0 | -1.4 | 3.8 | no |
| 5c | 4 with cross-coupled 2/1 inverters on upx, upbx | 4.8 | 2.6 | 4.7 | no |
| 6a | 4 with mirrored down pair 40/0.35 | 9.5 | 8.2 | 9.9 | yes |
| 6b | 6a with a 60/0.35 down pair | 5.3 | 5.5 | 3.8 | |
| 6c | 6a with an 80/0.35 down pair | 0.7 | 2.9 | -3.1 | |
| 7a | 6a with gates 4/8, 0.5 um tails, xnpref 22.9/2, loop filter | 3.2 | 2.3 | 3.9 | |
| 7b | 7a with a 50/0.35 down pair | -0.3 | -0.7 | 0.0 | yes |
| 7c | 7a with a 55/0.35 down pair and gates 5/10 | -0.1 | 0.3 | -1.1 | |

Attempt 1 balanced the two driver paths of each pair at mid-rail, but the follower's offset
still spread the corners by 8 fC. Attempt 2 aimed at overlapping switch drive (each precharge
device turning off only after its switch has turned on), but the skewed drivers left edges of
up to 160 ps that barely reached the rails within the pulse, and the charge hardly moved.
Attempt 3 helped at tt and widened the spread.

Attempt 4 removed most of the corner spread, so the rest could be tuned. Narrowing the
transmission gates (5a, 5b) slows the true path more at ss than at ff, because the gate's
resistance changes more over the corners than an inverter's, and left 5 fC between ss and ff.
Cross-coupled inverters (5c) pulled each pair together, but 4/2 inverters stopped the
detector at every corner, which leaves too little margin. The mirrored down pair (6a) gave
nearly the same charge at every corner, and a change of its width moves the corners by
similar amounts (40 to 50 um: -3.5, -3.0 and -3.9 fC), so it serves as the trim. 7b was
kept because it has the smaller spread and the smaller device of 7b and 7c, which costs less
mismatch.

## 5. Pump code settling

A change of icode settles over about 150 ns, because each bit's gate line is charged from the
25 uA ib node through minimum transmission gates. The code drivers, the transmission gates
and the gate lines are unchanged. The shorter follower tails put a quarter of their former
gate area on ib and pbias, so the settling is expected to stay the same or shorten slightly.
It was not simulated again.

## 6. Open points

The balance was set at code 16 with out near 0.9 V. The switch window terms scale with the
code, while the charge from the follower offset does not, so the offset in ps will differ at
other codes and output voltages. The reset pulse at ss is 364 ps against the 400 ps limit.
The closed-loop phase error (lock_phase) was not run again here.
