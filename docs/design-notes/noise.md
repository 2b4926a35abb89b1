# Design notes: the noise estimate on INT1's drawn cells (design review N3)

The row noise.in_pa_rthz (at most 0.3 pA/rtHz at 1 kHz, an estimate as the architecture's
section 3 states it) is benches/noise.sp: a .noise of INT1 held in phi2 plus the
switched-capacitor terms added in its control block. Its header holds every term's formula.

## 1. What changed

- Seen (design review N3): the deck drew its own phi2 network: DAC1 as one 19.71 um square a
  side (int1sc draws two 13.92 um halves), the trim as one lumped 16.35 um capacitor, a guessed
  20 fF on each summing node, the trim unit's probe at 2.893 um (drawn 2.895 um); only OTA1 was
  the drawn block. Its sampled term took OTA1's density at 1 kHz alone: OTA1's wideband noise,
  sampled by the switched capacitors every cycle, was missing.
- Fix: the deck instantiates INT1's own cells, ota1, int1sc and trim, which signoff/stiloop.toml
  gives as their extraction, all three held in phi2 (int1sc with rst low, DAC1's bottom plates on
  vrefn, the trim at code 00000 with its bottom plates on vtrimn, OTA1's CMFB in phi2 with a
  1e12 H stand-in from cmc to vbn for its DC level, as benches/pm1.sp holds it). Every clock and
  enable input comes from a unit inverter whose input is tied to a supply. INT2's sampling switch
  and 0.5 pF load each output, off as in phi2. The capacitance probes have the drawn sizes.
  INT1's wire loads between its cells (cells/int1.spice: about 9 fF a summing node) are left out,
  under 0.2% of the summing nodes' 10 pF.
- New term ota_folded_pa_rthz: a .noise of the summing nodes' differential voltage from f_s/2 to
  1 GHz with each device's share; benches/noisefold.py sums the squares of OTA1's devices'
  shares (flicker left out) into sigma^2, and the deck folds it into the baseband:
  ota_folded = (C_sw f_s / 2) sqrt(2 sigma^2 / f_s), the samples' variance spread white over 0 to
  f_s/2, with ota_sampled's factor 1/2. The band below f_s/2 stays ota_sampled's. in_pa_rthz is
  now the root sum of squares of five terms.

## 2. Terms at the four corners

`signoff sim signoff/stiloop.toml noise --corner tt_1p20V_27C,ss_1p08V_85C,ss_1p08V_m40C,ff_1p32V_m40C
-j 2 --out build/noise4` on this branch (ota1, int1sc and trim extracted; the inverters from
their schematic). Terms in pA/rtHz at 1 kHz, differential input current:

| corner | in_pa_rthz | ota_capacitive | ota_sampled | ota_folded | ktc_dac | ktc_trim | vn_ota_uv_rthz | OTA1 wideband (uV rms) | all devices (uV rms) | C_sw (fF) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_1p20V_27C | 0.0538 | 0.0150 | 0.0218 | 0.0093 | 0.0353 | 0.0293 | 0.172 | 26.3 | 28.1 | 990 |
| ss_1p08V_85C | 0.0627 | 0.0175 | 0.0272 | 0.0111 | 0.0404 | 0.0335 | 0.196 | 28.6 | 30.7 | 1087 |
| ss_1p08V_m40C | 0.0499 | 0.0134 | 0.0209 | 0.0091 | 0.0326 | 0.0270 | 0.150 | 23.4 | 25.1 | 1087 |
| ff_1p32V_m40C | 0.0444 | 0.0126 | 0.0169 | 0.0074 | 0.0295 | 0.0245 | 0.148 | 23.2 | 24.7 | 893 |

"OTA1 wideband" is sigma, OTA1's 104 extracted devices' thermal share of the summing nodes'
noise from 128 kHz to 1 GHz; "all devices" the whole noise there. The folded term is
0.007-0.011 pA/rtHz, under the design review's estimate of about 0.014 (20 nV/rtHz over about
4 MHz), and raises in_pa_rthz by 1.5-2% over the same deck without it; the copied network read
0.053 / 0.062 / 0.049 / 0.044 pA/rtHz (the README's CI run of a621525), the new one 0.054 /
0.063 / 0.050 / 0.044. The row holds with a margin of five.

Not done: model/characterise.py still reads the four older terms (ota_sampled, ktc_dac,
ktc_trim, ota_capacitive) into the model's white and capacitive noise; the folded term is
printed but not yet in the model, whose SNDR (sndr bench) was not rerun here.
