# Crossings

The four locked corners tie process, supply, temperature and passives together. The crossings
below are the combinations of the specification's ranges (3.0 to 3.6 V, 0 to 85 C, the kit's
process and passive corners) that those four miss. Each block's shortest bench, the whole
channel's dc and loop benches, and one full-scale pulse on the 100 uA range were run once at each
crossing by `make crossings`, which runs

    signoff sim benches/crossings.toml blocks_switches blocks_vccs blocks_mirror_chain \
      blocks_vddl_det dc loop pulse_hi --corner CROSSINGS --samples 0 -j 8 --out build/crossings

Benches that use the core (dc, loop, pulse_hi) simulate its extraction; the blocks_* benches
include their block schematics. No block stopped working and no row was missed at any crossing,
so no case was added as a row. function_typ (10 nC within 5 %) is held at tt alone by the
locked file, because the absolute amplitude follows rppd's sheet resistance; `--corner` judges
it at each crossing, where it reads 8.99 to 11.16 nC, so the command exits non-zero by design.

| crossing | process | VDDH, V | temp, C | rppd | cap | VDDL, V |
|---|---|---|---|---|---|---|
| ss_hot_rbcs | ss | 3.0 | 85 | bcs | wcs | 1.08 |
| ss_hot_rwcs | ss | 3.0 | 85 | wcs | wcs | 1.08 |
| ff_hot_lowv | ff | 3.0 | 85 | wcs | bcs | 1.08 |
| ff_cold_lowv | ff | 3.0 | 0 | bcs | bcs | 1.08 |
| ss_rwcs_cbcs | ss | 3.0 | 0 | wcs | bcs | 1.08 |
| ff_rbcs_cwcs | ff | 3.6 | 85 | bcs | wcs | 1.32 |

## Rows

| row (limit) | bench | ss_hot_rbcs | ss_hot_rwcs | ff_hot_lowv | ff_cold_lowv | ss_rwcs_cbcs | ff_rbcs_cwcs |
|---|---|---|---|---|---|---|---|
| imbalance, 100 uA (<= 0.5 %) | pulse_hi | 0.0005 | 0.0030 | 0.0016 | 0.0027 | 0.0014 | 0.0014 |
| residual (<= 2 mV) | pulse_hi | 0.034 | 0.027 | 0.025 | 0.032 | 0.027 | 0.031 |
| droop (<= 1 %) | pulse_hi | 0.0063 | 0.0026 | 0.0034 | 0.0079 | 0.0033 | 0.0049 |
| rise, stretch (<= 2 us) | pulse_hi | 0.042 | 0.041 | 0.040 | 0.035 | 0.039 | 0.038 |
| function (= 1) | pulse_hi | 1 | 1 | 1 | 1 | 1 | 1 |
| cathodic charge, nC | pulse_hi | 10.99 | 9.00 | 9.00 | 11.16 | 9.13 | 10.99 |
| INL, 100 uA (<= 1 % FS) | dc | 0.021 | 0.025 | 0.042 | 0.011 | 0.006 | 0.081 |
| INL, 25 uA (<= 1 % FS) | dc | 0.064 | 0.070 | 0.094 | 0.038 | 0.019 | 0.162 |
| range ratio (4.00 +- 1 %) | dc | 3.999 | 3.998 | 3.995 | 4.000 | 4.000 | 3.996 |
| phase margin, 100 uA (>= 60 deg) | loop | 89.5 | 89.5 | 87.9 | 87.8 | 88.0 | 89.3 |
| phase margin, 25 uA (>= 60 deg) | loop | 89.0 | 88.9 | 87.2 | 87.0 | 87.1 | 88.8 |

## Block figures

| figure (budget) | bench | ss_hot_rbcs | ss_hot_rwcs | ff_hot_lowv | ff_cold_lowv | ss_rwcs_cbcs | ff_rbcs_cwcs |
|---|---|---|---|---|---|---|---|
| edge charge difference, pC (0.5) | pulse_hi | 0.52 | 0.43 | 0.42 | 0.53 | 0.40 | 0.52 |
| current at VIN = 0, 100 / 25 uA, nA | dc | 0.60 / 0.19 | 0.50 / 0.17 | 0.61 / 0.23 | 0.52 / 0.13 | 0.39 / 0.10 | 3.58 / 1.05 |
| copy error at 2 % of full scale, 100 / 25 uA, % | dc | 0.56 / 0.65 | 0.58 / 0.66 | 0.77 / 0.80 | 0.43 / 0.56 | 0.26 / 0.38 | 1.63 / 1.90 |
| M_SET gate at full scale, V | blocks_vccs | 2.080 | 2.050 | 1.928 | 1.982 | 2.079 | 1.938 |
| OTA output, highest, V | blocks_vccs | 2.983 | 2.983 | 2.985 | 2.988 | 2.986 | 3.587 |
| force switch drop at full scale, mV (60) | blocks_vccs | 42 | 34 | 28 | 25 | 25 | 26 |
| OTA supply current, uA (40) | blocks_vccs | 32.5 | 32.3 | 31.0 | 33.3 | 33.1 | 32.7 |
| worst level-shifter flip, ns (50) | blocks_switches | 7.43 | 7.43 | 6.22 | 4.92 | 5.89 | 4.96 |
| bridge Ron, worst, Ohm (900) | blocks_switches | 798 | 798 | 540 | 426 | 695 | 432 |
| N switch Ron, SNK at 1.5 V, Ohm (900) | blocks_switches | 797 | 797 | 540 | 380 | 561 | 301 |
| shorting Ron, worst, Ohm (1000) | blocks_switches | 880 | 880 | 540 | 452 | 750 | 452 |
| copy error at 2 uA, % | blocks_mirror_chain | 0.47 | 0.47 | 0.62 | 0.34 | 0.17 | 0.63 |
| sink Rout at SNK 0.7 / 1.5 V, MOhm | blocks_mirror_chain | 1.26 / 63.4 | 1.26 / 63.4 | 1.60 / 61.0 | 5.24 / 53.5 | 3.87 / 55.8 | 1.50 / 63.7 |
| lowest SNK at 99 % of the current, V | blocks_mirror_chain | 0.44 | 0.44 | 0.42 | 0.35 | 0.37 | 0.42 |
| detector falling / rising threshold, V | blocks_vddl_det | 0.766 / 0.825 | 0.766 / 0.825 | 0.597 / 0.669 | 0.678 / 0.730 | 0.843 / 0.885 | 0.629 / 0.712 |
| unforced shifter flip at the falling threshold, ns (50) | blocks_vddl_det | 21.0 | 21.0 | 40.0 | 13.8 | 10.1 | 26.0 |
| detector static current, uA | blocks_vddl_det | 1.58 | 1.58 | 1.93 | 2.35 | 1.95 | 2.96 |

The block benches that see no rppd read alike at the two ss_hot crossings. The phase-edge
difference is over its 0.5 pC budget at four crossings by at most 0.03 pC, as at tt and skew
(signoff/pending); the copy error at 2 % of full scale is largest at ff with rppd bcs, 3.6 V and
85 C, as at the fast corner (an aim, signoff/pending).
