# Crossings of the specification's ranges

The locked corners do not reach every combination of process, supply, temperature and passives
that the specification allows. We ran each block's shortest bench once at the crossings below,
with `make crossings` (sweeps/crossings.toml adds the corners to signoff/cunis.toml). fs at 1.62 V
and 85 C is the locked corner fs_hot, so it is covered in CI. cunis_core is simulated from its
extracted layout and the other blocks from their schematics, without mismatch.

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_cold_high | ss | 1.98 V | -40 C | typical |
| ff_hot_low | ff | 1.62 V | 85 C | typical |
| sf_cold | sf | 1.62 V | -40 C | typical |
| sf_hot | sf | 1.62 V | 85 C | typical |
| fs_cold | fs | 1.62 V | -40 C | typical |
| ff_rc_high | ff | 1.98 V | -40 C | high |
| ss_rc_low | ss | 1.62 V | 85 C | low |

## Results

Runs build/sweeps/crossings_blocks and build/sweeps/crossings_offset of this revision. Every
block worked at every crossing, and every row that these benches feed was met.

| Bench | Figure | Worst | Where | Row |
|---|---|---|---|---|
| offset | offset after calibration | 0.47 mV | ss_cold_high | offset, 1.5 mV, met |
| offset | filter-mode offset the search cannot see | -0.33 mV | ff_rc_high | offset_unseen, +/-0.45 mV, met |
| offset | cal_done | 65.9 cycles | every crossing | none |
| loop | phase margin, integrating phase | 76.3 deg | ff_rc_high | phase_margin, met |
| loop | phase margin, holding phase | 60.5 deg | sf_cold | phase_margin_phi1, met |
| trim | trim range at the filter input | 16.30 mV | sf_cold | trim_range, met |
| trim | step change from -40 to 85 C | 1.55% | fs_cold | trim_drift, met |
| switches | tie on-resistance | 217 Ohm | sf_cold | none |
| switches | vref and sum gates at 0.9 V | 1172 Ohm | sf_cold | none |
| clockgen | non-overlap | 1.27 ns | ff_rc_high | none |
| clockgen | charge left on sum a cycle, q_sum_fc | 0.52 fC | ff_rc_high | none |
| comparator | +/-30 uV resolved, delay | 4.04 ns | sf_cold | none |
| cal_logic | search and trim_load sequences | 65.9 and 3.5 cycles, codes 63, 0 and 22 | every crossing | none |

Notes:

- The first channel read -1.47 mV after calibration at ff_hot_low and +1.03 mV at ss_cold_high
  without mismatch (R24 in doc/design_review.rst). With the dummies on sum they read 0.15 and
  0.47 mV.
- The holding phase's margin is thinnest at sf_cold (60.5 degrees), where the PMOS cascodes are
  slow and the NMOS input pair fast. It is also the least margin of any run of the extracted core.
- The schematic comparator of that run resolves +/-30 uV at every crossing. Its slowest decision (4.04 ns at sf_cold) is
  far inside the 100 ns clock period.
