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
  estimate of where MP2, in weak inversion, leaves saturation: 0.33 V at ss_hot, 0.41 to 0.57 V
  at the other corners (the level shift, design note 39).
- A pulse's height is the largest output within twice the peaking time after it, against the idle
  baseline, plus the corner's model ENC as a normal deviate. There is no baseline restorer, so the
  mean current of the train shifts the baseline through the copies and A1's R1.

A pulse counts as piled up when another arrives within the resolving time before or after it.
The resolving time is the time the shaped pulse stays above 1 % of its peak, which is 2.8 to 2.9 us
with the multiple-feedback shaper (design note 51).

## Results at 10^5 counts/s

Run: `python3 tools/spectra.py` on the model bench's runs at the five corners of the `make test` run
of commit bb6fcf8 (the same runs that `make spectra` makes; this record took 2 min 31 s). The
line's position and FWHM are those of the 5.9 keV line. The shift compares the train with the
same charges 1 ms apart. `rate_bench_pct` repeats the rate bench's train (a lone 20 fC and a lone
40 fC charge, then 40 fC and four of 20 fC 5 us apart) on the model and measures it as that bench
does.

| corner | resolving time (us) | piled up (%) | 1 - exp(-2 r T) (%) | line (fC) | line shift (%) | FWHM lone (%) | FWHM at 10^5/s (%) | clipped (%) | baseline shift (fC) | rate bench case (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.92 | 44.17 | 44.20 | 19.88 | +0.20 | 14.60 | 15.03 | 0.00 | 2.73 | 0.45 |
| ss_cold | 2.91 | 44.06 | 44.11 | 19.88 | +0.16 | 14.60 | 15.04 | 0.00 | 2.76 | 0.63 |
| ss_hot | 2.89 | 43.83 | 43.90 | 19.90 | +0.17 | 14.62 | 15.03 | 0.01 | 2.72 | 0.49 |
| ff_cold | 2.78 | 42.55 | 42.70 | 19.85 | +0.17 | 14.53 | 14.98 | 0.00 | 2.62 | 0.21 |
| ff_hot | 2.85 | 43.34 | 43.42 | 19.87 | +0.18 | 14.58 | 15.07 | 0.01 | 2.68 | 0.29 |

![Fe-55 spectrum at tt, lone and at 1e5 counts/s](spectra-tt.png)

At 10^5 counts/s 44 % of the pulses have a neighbour within the resolving time, yet the line moves
by 0.2 % and widens from 14.6 to 15.0 % FWHM: the mean gap is 10 us, and a neighbour more than a
peaking time away adds only its tail, which the complex pair brings through zero near 5 us. The
baseline carries 2.7 fC on average, since the channel passes the train's mean current; most pulses
see much less, because the tails fall within a few microseconds. The continuum above the line
holds the pulses whose next charge came within two peaking times, which the height measurement
then reads on top of its own tail.

## Rate sweep at tt

2 10^4 counts a rate, same seed.

| rate (1/s) | piled up (%) | 1 - exp(-2 r T) (%) | line shift (%) | FWHM (%) | clipped (%) | baseline shift (fC) |
|---|---|---|---|---|---|---|
| 1e3 | 0.65 | 0.58 | +0.03 | 14.7 | 0.00 | 0.03 |
| 3e3 | 1.86 | 1.73 | +0.04 | 14.7 | 0.00 | 0.08 |
| 1e4 | 5.79 | 5.67 | +0.01 | 14.9 | 0.00 | 0.27 |
| 3e4 | 15.62 | 16.06 | +0.07 | 14.9 | 0.00 | 0.82 |
| 1e5 | 44.17 | 44.20 | +0.20 | 14.9 | 0.01 | 2.73 |
| 3e5 | 82.73 | 82.62 | +0.54 | 15.2 | 1.36 | 8.19 |
| 1e6 | no figures | | line lost | | | |

![Pile-up against rate at tt](pileup-tt.png)

The piled-up fraction follows 1 - exp(-2 r T) within the statistics of 2 10^4 counts. At 10^6/s
the record has no line left to fit (the script lists the rate with its reason).

## Failures and open points

- The channel loses its line between 3 10^5 and 10^6 counts/s (model, tt). At 10^6/s the mean
  signal current (about 19 nA for a mean charge near 19 fC) is above what Mf can discharge (Isat
  less Mf's DC current, 10.6 nA at tt), so the charge on Cf walks up to vcsa's room. The rate
  limit is Isat's; with Isat twice its first level (design note 53) the line now holds at
  3 10^5/s, where it was lost before.
- The model misses the rate bench's figure at ff_hot. Model against transistors, the transistors
  from the `make test` run of commit bb6fcf8:

| corner | model (%) | transistors, rate bench (%) |
|---|---|---|
| tt | 0.45 | 0.39 |
| ss_cold | 0.63 | 0.82 |
| ss_hot | 0.49 | 0.31 |
| ff_cold | 0.21 | 0.24 |
| ff_hot | 0.29 | 1.80 |

  The model takes the CSA's gain as infinite, so it leaves out the charge that the gain at the
  decay's frequencies (about 3000 at ff_hot) holds on Cd while vcsa decays, which comes back into
  the shaper as a slow rest (design note 53): that is the transistors' excess at ff_hot. The
  model's pile-up figures beyond linear superposition are therefore not validated at the hot fast
  corner; at 10^5/s they move the line by less than a quarter of a point.
