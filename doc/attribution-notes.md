# Attribution of the unseen summing-node charge

These notes cover what sets offset.unseen_mv over the mismatch run at tt, and a first cut of it in
the network's sizes. Every offset figure below comes from the offset deck with the extracted core
and the schematic network, clock generator and comparator. Run folders are under build/ of this
worktree.

## Method

The kit's MOSFET subcircuits use mult only in their mismatch term, for example
`AGAUSS(0,1.0,1)/sqrt(l*w*mult)` in the delvto of sky130_fd_pr__pfet_01v8_lvt. The MOSFET line
itself takes no mult, so m alone sets the conduction. A scratch copy of a run's cells.spice with
mult=1e12 on one group's devices removes that group's threshold mismatch, while the AGAUSS call is
still made, so every other device keeps its own draw. We checked this with `show all : delvto` at
seed 3 (build/probe, cg3.log against cg3_sumoff.log): the eight devices of the sum-side group fell
by a factor of 1e6, and the other 86 MOSFETs kept exactly the same value.

The sample numbering matches CI. `signoff sim signoff/cunis.toml offset --corner tt --samples N`
runs sample k with `.option seed=k`. Sample 3 rerun by hand from that deck reads 0.770 mV after
calibration, the CI's worst sample, so the numbering is the one the offset_mismatch row uses
(build/attr_offset/s3_base).

Note that ngspice makes its draws in the order in which it expands the instances. The channel
places ten sky130_fd_sc_hd__buf_2 ahead of the clock generator and the network, and the clock
generator bench places one, so clockgen sample k does not give the network the draws of offset
sample k (none of the 28 network MOSFETs agreed at seed 3). A scratch copy of the clock generator
deck with nine unused buffers ahead of the first one gives all 28 network MOSFETs and all 64 clock
generator MOSFETs exactly the draws of the offset deck (build/probe, off3.log against
cg3_aligned.log). The q_sum_fc figures below come from that aligned copy
(build/attr_proxy), never from the bench as committed.

Groups, each switched off alone in scratch copies:

| Group | Devices |
|---|---|
| sum | xn/xp_c1_sum, xn/xp_c3_sum and the four sum dummies |
| ref | xn/xp_c1_ref, xn/xp_c3_ref |
| bottom | bottom-plate switches, tie, output reset and the two control inverters |
| comp | every device of cunis_comparator |
| clock | every device of cunis_clockgen |
| core | the extracted cunis_core, measured as what remains with all the others (and the ten buffers) off |

The jobs were run by hand with `SPICE_USERINIT_DIR` pointing at the signoff run's spice folder, and
tools/measure.py read each offset.dat. The scratch scripts that make the copies (edit_cells.py,
make_jobs.py, run_job.sh) are in build/probe and are not part of the project.

## Results

offset.unseen_mv at tt, in mV, with the change from the sample's own base run:

| Run | Sample 3 | Sample 4 | Sample 14 |
|---|---|---|---|
| base | 0.709 | 0.518 | 0.510 |
| sum off | 0.497 (-0.212) | 0.501 (-0.017) | 0.372 (-0.138) |
| ref off | 0.613 (-0.096) | 0.321 (-0.197) | 0.531 (+0.021) |
| clock off | 0.435 (-0.274) | not run | not run |
| bottom off | 0.715 (+0.006) | not run | not run |
| comp off | 0.709 (0.000) | not run | not run |
| all but the core off | 0.127 (-0.582) | not run | not run |

The nominal tt run reads 0.154 mV (build/off_s12, tt), so the random part is 0.555, 0.364 and
0.356 mV in the three samples. In sample 3 the groups add up: -0.212, -0.096, -0.274, +0.006 and 0
make -0.576 mV, against -0.582 mV with all of them off together. The core's own mismatch leaves
0.127 mV, 0.027 mV from the nominal run, so the core carries almost none of it. The comparator and
the bottom-plate switches carry none.

- The four top-plate gates (sum and ref groups) carry 0.31, 0.21 and 0.12 mV of the three samples.
  Which of the two groups matters changes from sample to sample, as expected of independent draws.
- The clock generator carries 0.27 mV of sample 3, as much as the sum group. Within it, the aligned
  clock deck at sample 3 (q_sum_fc -0.363 fC, -0.110 fC with the clock generator off) gives +0.133
  fC to the phi2b path (xn/xp_phi2b_match, xn/xp_phi2b), +0.069 fC to the phi1b path, +0.027 fC to
  the phi1 path and +0.009 fC to the phi2 path (build/attr_proxy, s3_clk*). The charge follows
  the rising edges of phi2b and phi1b, that is the moment the lvt PMOS halves of the sum-side and
  ref-side gates open against their NMOS halves. A skew of a few picoseconds between the two halves
  moves the share of channel charge that stays on the top plate.

The aligned clock deck tracks the offset deck. Over samples 1, 2, 3, 4 and 14, unseen_mv against
q_sum_fc has a correlation of -0.96 and a slope of -1.09 mV/fC. Over the 20 samples q_sum_fc has a
mean of +0.065 fC and a sigma of 0.222 fC (build/attr_proxy), which predicts a mean unseen_mv of
+0.26 mV and a sigma of 0.24 mV, close to the +0.24 mV mean and 0.25 mV sigma of the CI. The
bottom group leaves q_sum_fc unchanged (-0.368 fC at sample 3), as it does unseen_mv.

R39's estimate holds for its part. The random charge of the lvt PMOS halves of the four top-plate
gates explains about half of the spread, and the rest is the skew of phi2b and phi1b against phi2
and phi1 from the clock generator's own mismatch, which R39 did not count.

## Sizing attempts

Every attempt keeps the topology and mult equal to m, and the phi1 gates equal to the phi2 gates.

| Run | Change | Result |
|---|---|---|
| sw_probe | sum-side gate alone, resistance at 0.9 V | at ss_cold the 6 um NMOS alone reads 26.9 kOhm and the 12 um PMOS alone 1.95 kOhm, so the PMOS carries the gate there and the NMOS can't take over at 1.62 V |
| settle_p6_ss_cold | four top-plate PMOS 12 to 6 um, PMOS dummies 6 to 3 um | settle 48.4 ns at ss_cold, misses 45 ns (38.2 ns before) |
| settle_b_ss_cold | sum-side PMOS 8 um, ref-side PMOS 4 um, PMOS dummies 4 um, dump and out PMOS 24 to 36 um | settle 41.2 ns at ss_cold |
| off_b_tt | the same | unseen_mv 3.12 mV at tt: unequal phi1 and phi2 gates lose the cancellation of the top-plate charge, so this was dropped |
| off_c_tt, settle_c_ss_hot, settle_c_ss_cold, loop_c, cand_c_proxy | the four top-plate PMOS 12 to 8 um, PMOS dummies 6 to 4 um, dump and out PMOS 24 to 36 um (kept) | see below |

The kept sizes are these:

| Device | Before | Now | Reason |
|---|---|---|---|
| xp_c1_sum, xp_c3_sum | 6 um x 2 | 4 um x 2 | the threshold-mismatch charge falls as the square root of the gate area; 8 um is as narrow as settling at ss_cold allows once the bottom gates are widened |
| xp_c1_ref, xp_c3_ref | 6 um x 2 | 4 um x 2 | equal to the phi2 gates, so that their top-plate charges still cancel |
| xp_c1_dummy, xp_c3_dummy | 3 um x 2 | 2 um x 2 | half of the new sum-side PMOS |
| xp_c1_dump, xp_c3_out | 6 um x 4 | 6 um x 6 | 0.67 kOhm at ss_cold instead of 0.98 kOhm; their charge goes to a floating bottom plate, never to sum |
| every NMOS | unchanged | unchanged | at ss, 1.62 V the 6 um lvt NMOS reads 27 kOhm alone and can't take over from the PMOS |

Figures of the kept sizes, schematic network with the extracted core:

| Figure | Before | Now | Run |
|---|---|---|---|
| settle_ns, ss_cold (limit 45 ns) | 38.2 ns | 41.2 ns | settle_b_ss_cold (same phi2 path), settle_c_ss_cold |
| settle_ns, ss_hot | 34.5 ns | 35.3 ns | settle_c_ss_hot |
| pm_deg, five corners (limit 60) | not rerun | 74.0 to 84.4 deg | loop_c |
| pm_phi1_deg, five corners (limit 60) | not rerun | 61.8 (ff_cold) to 65.5 deg | loop_c |
| sum-side gate at ss_cold | 1.84 kOhm | 2.66 kOhm | sw_base, sw_probe/cand_c |
| q_sum_fc sigma, aligned clock deck, 20 samples at tt | 0.222 fC | 0.175 fC | attr_proxy, cand_c_proxy |
| unseen_mv sigma predicted from it (-1.09 mV/fC) | 0.24 mV | 0.19 mV | as above |
| offset.unseen_mv, tt, nominal | 0.154 mV | 0.210 mV | off_s12, off_c_tt |
| offset.offset_signed_mv, tt, nominal | 0.339 mV | 0.396 mV | off_s12, off_c_tt |
| offset.unseen_mv, ff_cold and ss_cold, nominal | -0.26 and +0.24 mV (CI) | +0.148 and +0.174 mV | off_c_corners |
| offset.offset_signed_mv, ff_cold and ss_cold, nominal | 0.45 mV at ss_cold (CI) | 0.346 and 0.386 mV | off_c_corners |

The cut is about a fifth of the spread. The rest of the PMOS part can't go without more conduction
on the phi2 path, and the part from the clock generator is not in the network at all.

## Not done

- The new sizes were not run over the 20 offset samples, and in the offset deck only at tt, ff_cold
  and ss_cold. The 20-sample sigma above is the aligned clock deck's prediction only.
- The centring was not done. With the new sizes unseen_mv reads +0.148, +0.174 and +0.210 mV at
  ff_cold, ss_cold and tt, so its spread over these corners fell from 0.50 to 0.06 mV, but the
  whole set sits about 0.2 mV high and the nominal tt offset reads +0.40 mV. Moving the NMOS sum
  dummies from 3 to 4 um once moved unseen_mv down by 0.42 mV at ff_cold and by 0.21 mV at ss_cold
  (doc/failures.md), so the next step is a run of the NMOS dummies between 2.4 and 3.4 um at all
  five corners, then the 20 samples at tt. ss_hot and fs_hot were not run with the new sizes.
- The clock generator's share (phi2b and phi1b edges against phi2 and phi1) was found at sample 3
  only. Its cut belongs in cunis_clockgen, for example larger matched devices in the phi2b and
  phi1b paths, and was not attempted here.
- Samples 4 and 14 were not run with the clock, bottom or comparator groups off.
