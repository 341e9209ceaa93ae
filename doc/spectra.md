# Pulse-height spectra and pile-up

`make spectra` runs the model bench at the five corners and then `tools/spectra.py`, which sends
10^5 charges of a gas strip at 10^5 counts/s through the model of each corner and, at tt, a sweep of
rates with 2 10^4 charges each. These are long records outside CI, and everything here is model
(fantail/model.py with the parameters of each corner's model bench run, csa_core extracted, the
other blocks schematic). The seed is fixed (20260101), so a rerun gives the same figures.

## The charges

We take an Fe-55 source on an argon strip chamber: the 5.9 keV line and its argon escape peak at
5.9 - 2.96 = 2.94 keV, where the argon K fluorescence leaves the gap. The textbook is G. F. Knoll,
Radiation Detection and Measurement, chapter 6 (Proportional Counters): its sections on energy
resolution (the Fano factor and the Polya statistics of the avalanche) and on the escape peak of
argon-filled counters, and chapter 5 for the W-value. The figures typed in are these.

| figure | value | source |
|---|---|---|
| line | 5.9 keV | textbook |
| argon K fluorescence | 2.96 keV | textbook |
| W, argon | 26 eV | textbook |
| Fano factor | 0.2 | textbook |
| Polya parameter theta | 0.5 | textbook |
| escape fraction | 0.10 | ours, below argon's K fluorescence yield |
| gas gain | 1100 | ours, with the share below it puts the line at 20 fC |
| the strip's share of the avalanche | 0.5 | ours, fixed |

The primary electrons are normal with mean E/W and variance F E/W. Each electron's avalanche is
Polya (gamma with shape 1 + theta), so their sum is gamma of shape n0 (1 + theta). The strip takes
a fixed share: the spread of that share with the avalanche's position across the strips is left
out, so the line keeps the width the gas gives it (about 14 % FWHM with the ENC).

## The channel

Each charge goes through `Train` (fantail/model.py) at the corner's parameters.

- The linear response is the model's H(s), scaled so that a lone charge reads its own value.
- The charge on Cf decays through Mf in weak inversion. A charge of many UT on Cf first falls
  linearly at Isat less Mf's DC current, then exponentially (`csa_charge_after`).
- Where the copies Mp do not carry N times Mf's current, their mismatch reaches sum1. The linear
  response has it as a tail of tau_f. A charge that outruns Isat stretches it over Q/Isat, which
  is the slow tail that the rate bench shows.
- A charge that would lift vcsa above its room counts only as far as it fits, and its pulse is
  counted as clipped. The room is v(pc) - v(vcsa) - 2 UT from the channel's working point, an
  estimate of where MP2, in weak inversion, leaves saturation: 0.21 V at ff_hot, 0.29 to 0.40 V
  at the other corners.
- A pulse's height is the largest output within twice the peaking time after it, against the idle
  baseline, plus the corner's model ENC as a normal deviate. There is no baseline restorer, so the
  mean current of the train shifts the baseline through the copies and A1's R1.

A pulse counts as piled up when another arrives within the resolving time before or after it.
The resolving time is the time the shaped pulse stays above 1 % of its peak, which is 3.6 to 3.9 us.

## Results at 10^5 counts/s

Run: `make spectra` (the model bench at each corner, then `python3 tools/spectra.py build/spectra`).
The line's position and FWHM are those of the 5.9 keV line. The shift compares the train with the
same charges 1 ms apart. `rate_bench_pct` repeats the rate bench's burst (20 fC, then 40 fC and four
of 20 fC 5 us apart) on the model and measures it as that bench does.

| corner | resolving time (us) | piled up (%) | 1 - exp(-2 r T) (%) | line (fC) | line shift (%) | FWHM lone (%) | FWHM at 10^5/s (%) | clipped (%) | baseline shift (fC) | rate bench case (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.74 | 52.6 | 52.7 | 19.55 | +0.84 | 14.6 | 15.1 | 0.67 | 3.07 | 1.05 |
| ss_cold | 3.62 | 51.5 | 51.5 | 19.88 | +0.57 | 14.6 | 15.1 | 0.20 | 3.00 | 0.08 |
| ss_hot | 3.72 | 52.4 | 52.4 | 19.90 | +0.56 | 14.7 | 15.3 | 0.28 | 3.09 | 0.07 |
| ff_cold | 3.89 | 54.1 | 54.1 | 18.68 | +1.38 | 14.3 | 15.4 | 2.21 | 3.03 | 2.82 |
| ff_hot | 3.94 | 54.5 | 54.5 | 19.10 | +1.06 | 14.4 | 15.3 | 6.41 | 3.10 | 2.91 |

![Fe-55 spectrum at tt, lone and at 1e5 counts/s](spectra-tt.png)

At 10^5 counts/s half of the pulses have a neighbour within the resolving time, yet the line moves
by less than 1.4 % and widens from 14.6 to 15.1 % FWHM at tt: the mean gap is 10 us, and a neighbour
more than a peaking time away adds only its tail. The copies' saturation tail accounts for 0.3 to
0.4 points of the shift (a run of 2 10^4 counts with it left out gave 0.43 % at tt and 0.86 % at
ff_hot against 0.72 % and 1.28 % with it); the rest is the linear tails. The baseline carries 3.1 fC on average (about
23 mV at the output at tt), since the channel passes the train's mean current; most pulses see
much less, because the tails fall within a few microseconds. The continuum above the line holds the
pulses whose next charge came within two peaking times, which the height measurement then reads on
top of its own tail.

## Rate sweep at tt

| rate (1/s) | piled up (%) | 1 - exp(-2 r T) (%) | line shift (%) | FWHM (%) | clipped (%) | baseline shift (fC) |
|---|---|---|---|---|---|---|
| 1e3 | 0.84 | 0.74 | +0.05 | 14.6 | 0.00 | 0.03 |
| 3e3 | 2.41 | 2.22 | +0.07 | 14.7 | 0.00 | 0.09 |
| 1e4 | 7.03 | 7.20 | +0.10 | 14.8 | 0.00 | 0.31 |
| 3e4 | 19.6 | 20.1 | +0.28 | 14.8 | 0.01 | 0.92 |
| 1e5 | 52.7 | 52.7 | +0.77 | 15.0 | 0.69 | 3.07 |
| 3e5 | 89.6 | 89.4 | line lost | 88 | 80.8 | 9.21 |
| 1e6 | 99.95 | 99.94 | line lost | 89 | 99.98 | 30.7 |

![Pile-up against rate at tt](pileup-tt.png)

The piled-up fraction follows 1 - exp(-2 r T) within the statistics of 2 10^4 counts.

## Failures and open points

- The channel loses its line between 10^5 and 3 10^5 counts/s (model, tt). At 3 10^5/s the mean
  signal current (5.6 nA for a mean charge of 18.6 fC) nears what Mf can discharge above its DC
  current (Isat less Mf's DC current, 6.0 nA at tt), the charge on Cf walks up to vcsa's room, and
  81 % of the pulses are clipped. The rate limit is Isat's.
- At ff_hot 6.4 % of the pulses are clipped at 10^5/s: vcsa's room there is 0.21 V, 38 fC on Cf,
  which two charges of the line within a few microseconds fill. The first record took the room
  as v(pc) - v(vcsa) - 4 UT, 0.146 V at ff_hot, and clipped 19.8 % there. The rate bench at ff_hot
  lifted vcsa 0.188 V above idle with its 20 fC amplitudes within 0.64 %, which that estimate
  could not hold, so the model now takes 2 UT. The room is still an estimate, not a transistor
  figure.
- The copies' saturation tail does not follow the transistors. The rate bench's case on the model
  and on transistors, each at its own run:

| corner | model (%) | transistors, rate bench (%) | transistor run |
|---|---|---|---|
| tt | 1.05 | 1.43 (reset code, which tt's trim chooses) | the CI run of commit d6a972d |
| ss_cold | 0.08 | 3.70 at the reset code, 1.06 trimmed | an earlier full run; the CI run of commit d6a972d |
| ss_hot | 0.07 | 4.90 at the reset code, 1.63 trimmed | an earlier full run; the CI run of commit d6a972d |
| ff_cold | 2.82 | 0.76 at the reset code, 1.24 trimmed | `signoff sim ... rate --corner ff_cold`; the CI run of commit d6a972d |
| ff_hot | 2.91 | 0.64 at the reset code, 1.44 trimmed | `signoff sim ... rate --corner ff_hot`; the CI run of commit d6a972d |

  The model's tail scales with gp - N gf, the copies' reverse current beyond N times Mf's: about
  0.3 nA at ss_hot, 2 nA at tt and 5 nA at ff_hot. At the reset code the transistors show the opposite order, so
  their tail comes from what the model leaves out, most likely A0's gain falling as the burst
  lifts vcsa (the stab bench's A0 at the 40 fC peak is 76.2 dB at ss_hot) and the copies' own
  voltages, which the model takes as Mf's. The model's pile-up figures beyond linear superposition
  are therefore not validated; at 10^5/s they move the line by less than half a point.
