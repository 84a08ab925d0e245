# QVCO tail bias flicker

## 1. Failure

The jitter estimate at 2441 MHz gives the VCO 2.0 ps at tt, 1.8 ps at ss and 3.2 ps at ff,
against its share of 1.0 ps, and the whole row misses at every corner. Alone, the VCO reads
-97 dBc/Hz at 1 MHz at tt (-94 at ff) against the -105 dBc/Hz of its share. Its white noise
alone would give about -118 dBc/Hz there.

## 2. Cause

The flicker of the tail mirror's diode (xmbias, two 8/0.5 um units at 100 uA) sets the close-in
noise. The diode drives all four tails (36, 36, 24 and 24 units), so its noise reaches them 18
and 12 times over and in step, and the oscillator's frequency follows the tail current by
-0.7 MHz/uA of ib (two VCO bench transients with 100 and 101 uA at tt). The RC on the mirror
gates (20 um of res_high_po at 0.69 um, about 9 kOhm, and a 0.8 pF plate) has its corner near
20 MHz, so it passes the whole loop band. At 1 MHz the diode's flicker reaches the phase about
50 times as strongly as that of both main tails together.

## 3. Fix

Not made yet. The share needs the close-in noise about 10 dB lower. The two ways to get it are
listed below with what each costs.

| Change | Effect | Cost |
|---|---|---|
| mirror gate filtered below the loop band | the diode's flicker no longer reaches the tails in band | a corner near 10 kHz needs an RC of 16 us, so the tail bias would no longer settle within the BIAS state's 2 us |
| more diode current and area, at the same ratio to the tails | flicker current of the diode falls against the tail current it sets | bias current, or a lower mirror ratio |

The oscillator's own tails then set the flicker, and the estimate must be run again.
