# Vesband

Vesband is an integer-N charge-pump PLL for the core clock of a many-core accelerator, designed on the
ASAP7 predictive FinFET kit at 0.7 V. It multiplies a 250 MHz reference by N = 12 to 24, giving 3.0 to
6.0 GHz in 250 MHz steps. The oscillator is a three-stage inverter ring with a MOS varactor on each stage and
a 5-bit switched-capacitor bank. Before each lock the band is chosen by a time-based binary search: the
loop is opened with the control voltage held at VDD/2, the reference and the divided output are halved, and a
period comparator integrates the difference of their rising- and falling-edge phase errors (T.-H. Lin and
Y.-J. Lai, "Time-based frequency band selection method for phase-locked loops", Electronics Letters, 2005,
section "Concept of proposed VCO band selection method"). A duty-cycle corrector squares the output and
drives the 50 fF clock spine.

```
 ref --+--> pfd --up/dn--> cp --> loop_filter --vctrl--> vco (ring, varactor, 5-bit bank) --ck--+--> dcc + spine buffer --> spine
       |     ^ wide                    ^ hold, gear                                            |
       |     +----------- div <----------- divider (2/3 x 4, TSPC first cell) <----------------+
       +--------------------------> period_comparator (faster) <-- div
 bias: pump, ring, comparator and corrector currents, VDD/2 reference
 control logic (250 MHz): sequencer, band search, lock detector, registers, pump table, duty loop
```

## Results

Every figure below comes from the transistor schematics in ngspice 45, with every instance's junction areas
(no layout exists), or from the model where the row says so. On this kit no analog block is drawn, so
`make wireload X=2`, which reruns every bench with corners at doubled wire loads into `doc/wireload.md`,
stands in for layout. Limits are the specification's. The sign-off
figures come from `signoff run signoff/vesband.toml` in `.ci/run` on a clean clone of commit a060a71 with an
empty HOME, which ended SIGNOFF PASS: every item of 64 was met and both planted faults were caught. That
commit has the ring's filtered starving gates and the pump table from the three corners' fits of that ring.
Its figures equal those of the clean-clone CI run of commit 89c852d except where the benches were cut for
run time: the band overlap (64.9, 61.7 and 68.9% against 64.8, 61.8 and 68.9), the search trial at ff (leads
72.0 and 62.4 degrees against 68.6 and 67.7, control voltage 1.60 mV against 0.65, from its new start), the
pump slopes and static phase error in their fifth digit, the sweep's greatest bandwidth at ff (8.9821 against
8.9822 MHz) and the locked power at tt (3.0372 against 3.0371 mW). The clean-clone CI run of commit a7a514e,
which added the row settled_phase_error, ended SIGNOFF PASS with 65 of 65 items and every figure equal to
those of commit a060a71. The clean-clone CI run of commit 532f9f9, whose model takes its static terms by code
and band and whose `model_agreement` is the larger of two comparisons, ended SIGNOFF OPEN with 64 of 65 items
met and both faults caught. `model_agreement` read 34.07, 72.53 and 113.33% and stays pending. Against commit
a7a514e the bandwidths moved in their fourth digit (4.1597 MHz at ss for the low row; 7.0948, 6.7095 and
7.3483 MHz for the high), the control window's top at tt rose from 0.3761 to 0.3801 V (3.75 GHz now locks
band 15), the lock time at ss fell from 1.284 to 1.248 us, and the locked power at tt rose from 3.0372 to
3.0413 mW with the locked run's new fixtures. The table below keeps the figures of commit a060a71 except
those rows. The clean-clone CI run of commit 8092baf, whose comparator holds its halved outputs low in reset
and which adds the `first_trial` bench, ended SIGNOFF OPEN with 67 of 68 items met, both faults caught and
`model_agreement` pending, in 4105 s. The rows marked with commit 08fb81f, the same circuits, come from the
`comparator`, `first_trial` and `search_trial` benches run by hand on that commit at each corner, and the CI
run gave the same figures. The search trial's decisions and leads equal the earlier ones. In the same CI run
the locked run's comparison with the model moved to 32.95, 65.44 and 113.41% (from 34.07, 72.53 and 113.33)
and the locked power at tt to 3.0355 mW (from 3.0413), a cause that was not run down. The clean-clone CI
run of commit bb2da4b, which adds the `model_crossings` bench and the pump table held at its crossings,
ended SIGNOFF OPEN with 69 of 71 items met, both faults caught, and `model_agreement` and
`crossing_bandwidth_low` pending, in 4434 s. Its table gives the 6 GHz band at tt (band 5) code 3 for 4, so
the rows marked with that commit moved at tt; at ss and ff the loop's bands keep their codes and every
figure equals the run of commit 8092baf.

The `loop` bench runs the two runs that the specification allows in place of the whole transistor loop
in CI. Each enables the detector 1 ns before the first compared reference edge.

- The settling run has the transistor pfd, cp, loop_filter and bias around an oscillator and a divider
  fitted at the corner: the chosen band's frequency against control voltage, measured on the ring with
  the bias block's current, the ring's load on the control node, and the divider's first edge after a
  restart. It ramps the supply over 1 ns with the detector disabled and the filter preset, releases the
  divider at 61 ns, starts 30 ps from lock and runs 150 reference cycles. Its lock figures are taken over
  the last 50, with the oscillator's frequency and phase read from its phase node, so the run never draws
  the 6 GHz clock. The model, fitted at the same corner by the model bench's measurements, runs the same step from
  the filter offsets that the run shows at its first compared edge, and the largest difference over the
  first 200 ns is the model's agreement.
- The locked run is ten reference cycles of the whole transistor deck, started 20 ps from lock. It starts
  from the deck's operating point, with the bias block's comparator loop and the ring's filtered starving gates preset
  from two short runs of their own, and the filter and the ring's two filtered gates held at their presets by
  bench fixtures (a switch on C1, 500 Ohm on the control node and 200 Ohm on each gate, which leave the ring's
  ripple on those nodes) that open at 3 ns, once the ring's start has kicked them. The ring's current through
  the control node's fixture is averaged over whole ring cycles, and the C1 hold then moves by that current
  times the filter's resistor. The divider is released at 19.5 ns. At ff, and at tt since its 6 GHz band
  runs at pump code 3 (commit bb2da4b), the whole deck has no operating
  point, and the same deck starts there from a ramp of the supply with every preset as its initial state (the
  nodes whose capacitors hang from vdd at their settled value less the supply, and the pump bias's slow gate
  as well), opens its fixtures at 6 ns and releases the divider at 6.5 ns, four reference cycles before its
  edges are read at 22.5 ns, since the divider's start moves the ring there. The
  deck stops after the divider's first two edges, extrapolates the third, moves the reference so that its next
  edge leads that one by 20 ps and resumes, so the placement and the ten cycles are one run. It counts
  oscillator cycles per divider period, checks that the filter's charge moves with the phase error in
  every cycle with 2 ps or more (less the drift that the deck shows in the cycle before the detector is
  enabled), and gives the power. The model runs the same ten cycles from the state that the deck shows
  before the detector's enable: vctrl and C1 over the last ten ring periods, and the band's curve scaled to
  the ring's frequency over the 20 ns before the enable. That start's uncertainty, the change of frequency
  between the window's halves that vctrl's own change does not explain, must be 40 ppm or less, or no
  comparison is made. `model_error_pct` is the larger of the two comparisons, each printed on its own line
  (`model_error_settle_pct` and `model_error_lock_pct`).

| row | figure | limit | tt | ss | ff | source, run |
|---|---|---|---|---|---|---|
| lock_typical_frequency | oscillator against 24 x reference, last 50 cycles | at most 100 ppm | 1.93 ppm | | | schematic, settling run, commit bb2da4b |
| lock_typical_wander | reference-to-divider phase, peak to peak, last 50 cycles | at most 10 ps | 0.67 ps | | | schematic, settling run, commit bb2da4b |
| lock_frequency | as lock_typical_frequency | at most 100 ppm | 1.93 | 17.2 | 11.06 | schematic, settling run, tt at commit bb2da4b |
| lock_wander | as lock_typical_wander | at most 10 ps | 0.67 | 3.37 | 2.14 | schematic, settling run, tt at commit bb2da4b |
| settled_phase_error (the project's) | mean reference-to-divider phase error, either sign, last 50 cycles | at most 30 ps | 11.3 | 24.9 | 4.81 | schematic, settling run, tt at commit bb2da4b |
| model_agreement | larger of the settling run's difference over 200 ns and the locked run's over ten cycles, share of the step | at most 20% | 30.22 | 65.44 | 113.41 | model and schematic, settling run (7.80, 8.49, 5.93) and locked run, commit bb2da4b; not met |
| power | every analog block, locked at 6 GHz | at most 16 mW | 3.03 mW | (2.04) | (4.67) | schematic, locked run, commit bb2da4b |
| loop_count | oscillator cycles per divider period other than 24 | 0 | 0 | 0 | 0 | schematic, locked run |
| loop_correction_sign | cycles whose charge moved against the error | 0 | 0 | 0 | 0 | schematic, locked run |
| loop_correction_cycles | cycles judged | at least 5 | 10 | 10 | 10 | schematic, locked run |
| band_low_edge | lowest frequency of the contiguous bands | at most 3.0 GHz | 2.142 | 1.697 | 2.560 | schematic, `bands` |
| band_high_edge | highest frequency of the contiguous bands | at least 6.0 GHz | 9.851 | 7.140 | 13.366 | schematic, `bands` |
| band_overlap | least overlap of adjacent bands in 3 to 6 GHz | at least 30% | 64.9 | 61.7 | 68.9 | schematic, `bands` |
| band_code0_half_supply | code 0 at VDD/2 | at least 6.06 GHz | 9.083 | 6.615 | 12.204 | schematic, `bands` |
| band_code31_half_supply | code 31 at VDD/2 | at most 2.97 GHz | 2.248 | 1.765 | 2.716 | schematic, `bands` |
| band_order | codes out of order | 0 | 0 | 0 | 0 | schematic, `bands` |
| control_window_low | lowest locked control voltage over the grid | at least 0.20 V | 0.282 | 0.267 | 0.305 | model |
| control_window_high | highest locked control voltage over the grid | at most 0.50 V | 0.380 | 0.361 | 0.407 | model |
| lock_time | reset release to lock, worst grid frequency | at most 1.5 us | 1.12 | 1.25 | 1.12 | model |
| bandwidth_low | least closed-loop bandwidth at 3 and 6 GHz | at least 3.5 MHz | 4.07 | 4.16 | 7.34 | model |
| bandwidth_high | greatest closed-loop bandwidth at 3 and 6 GHz | at most 9 MHz | 6.49 | 6.71 | 7.35 | model, tt at commit bb2da4b |
| phase_margin | least phase margin, with the sampling delay | at least 55 deg | 67.1 | 69.1 | 63.8 | model |
| crossing_bandwidth_low (the project's) | as bandwidth_low, worst over the crossings of 0.665 and 0.735 V with -40 and 125 C on the corner's process and passives | at least 3.5 MHz | 3.11 | 3.93 | 5.63 | model, `model_crossings`, commit bb2da4b; not met at tt |
| crossing_bandwidth_high (the project's) | as bandwidth_high, over the same crossings | at most 9 MHz | 7.56 | 7.21 | 8.76 | model, `model_crossings`, commit bb2da4b |
| crossing_phase_margin (the project's) | as phase_margin, over the same crossings | at least 55 deg | 65.0 | 68.1 | 63.6 | model, `model_crossings`, commit bb2da4b |
| jitter | integrated 1 to 125 MHz at 6 GHz, an estimate from simulated sensitivities and device noise | at most 4.5 ps rms | 1.85 | 2.08 | 1.92 | model, `model`, tt at commit bb2da4b |
| search_trial_wrong | wrong decisions of the last trial at N = 12 (3 GHz band) and N = 24 (6 GHz band) | 0 | 0 | 0 | 0 | schematic, `search_trial` |
| search_trial_vctrl_mv | control voltage from VDD/2, cycle averages, over the worse trial's two runs | at most 5 mV | 1.68 | 1.50 | 1.60 | schematic, `search_trial`, tt at commit bb2da4b, ss and ff at 08fb81f |
| search_trial_lead_n12 | lead of the halved divider output near a ratio of 1, N = 12 | 45 to 90 deg | 73.1 | 73.8 | 72.0 | schematic, `search_trial` |
| search_trial_lead_n24 | as search_trial_lead_n12, N = 24 | 45 to 90 deg | 61.9 | 67.8 | 62.4 | schematic, `search_trial` |
| comparator_sign | wrong decisions at 0.99 and 1.01, 20 seeds of 15 mV threshold mismatch, 85 degree lead | 0 | 0 | 0 | 0 | schematic, `comparator` |
| comparator_margin | latch input's mean over its seed-to-seed sigma, the worse ratio | at least 4 | 6.42 | 7.04 | 4.89 | schematic, `comparator`, commit 08fb81f |
| comparator_mismatch_sigma | threshold sigma drawn on every instance | at least 15 mV | 15 | 15 | 15 | schematic, `comparator` |
| comparator_seeds | fixed seeds | at least 20 | 20 | 20 | 20 | schematic, `comparator` |
| comparator_nominal_sign | nominal wrong decisions: leads 50 and 85 degrees, ratios 0.99, 1.01, 0.4 and 2.5 | 0 | 0 | 0 | 0 | schematic, `comparator` |
| comparator_bias | nominal decision bias at a ratio of 1.00, leads 50 and 85 degrees | at most 10 ps | 1.17 | 8.13 | 5.61 | schematic, `comparator`, commit 08fb81f |
| comparator_cold_sign, _nominal_sign, _bias, _margin | as above, ss models at 0.665 V and -40 C | 0, 0, 10 ps, 4 | | 0, 0, 7.42, 6.42 | | schematic, `comparator`, commit 08fb81f |
| comparator_first_trial_sign (the project's) | wrong decisions of the search's first trial after the bias start, the divider held in restart through it, ratios 0.99 and 1.01, nominal at 50 and 85 degrees and 20 seeds at 50, ss models at 0.665 V and -40 C | 0 | | 0 of 44 | | schematic, `first_trial`, commit 08fb81f |
| first_trial_mismatch_sigma, first_trial_seeds (the project's) | as comparator_mismatch_sigma and comparator_seeds, in the first-trial run | at least 15 mV, 20 | | 15, 20 | | schematic, `first_trial`, commit 08fb81f |
| duty_error | spine duty from 50% at 6 GHz, input 40 to 60%, 10 seeds | at most 2% | 0.90 | 0.99 | 0.89 | schematic, `duty` |
| duty_mismatch_sigma | threshold sigma drawn on every instance | at least 15 mV | 15 | 15 | 15 | schematic, `duty` |
| duty_seeds | fixed seeds | at least 10 | 10 | 10 | 10 | schematic, `duty` |
| pump_flatness | pump current over 0.2 to 0.5 V | at most 5% | 2.96 | 3.80 | 3.08 | schematic, `cp` |
| hold_settling | R-C1 node within 5 mV of VDD/2 from a rail | at most 100 ns | 44.1 | 65.2 | 27.7 | schematic, `cp` |
| pfd_wide_in_window | wide set within 40 ps of zero error, pump as load | 0 | 0 | 0 | 0 | schematic, `pfd` |
| pfd_wide_missed | wide clear 80 ps or more from zero error | 0 | 0 | 0 | 0 | schematic, `pfd` |
| pfdcp_slope_low | least slope of charge against error over the pump current | at least 0.85 | 0.935 | 0.935 | 0.907 | schematic, `pfdcp` |
| pfdcp_slope_high | greatest slope over the pump current | at most 1.15 | 1.086 | 1.092 | 1.111 | schematic, `pfdcp` |
| pfdcp_monotonic | non-monotonic steps | 0 | 0 | 0 | 0 | schematic, `pfdcp` |
| pfdcp_settling | zero-error charge settled after the enable | at most 20 ns | 0 | 0 | 0 | schematic, `pfdcp` |
| static_phase_error (stretch) | zero-error charge over the pump current | at most 15 ps | 10.3 | 16.5 | 10.1 | schematic, `pfdcp` |
| reference_spur (stretch) | zero-error ripple through the filter, with the gain at the 6 GHz band | at most -35 dBc | -67.5 | -60.9 | -69.0 | schematic, `pfdcp` |
| divider_count | wrong counts, N = 12 to 24 | 0 | 0 | 0 | 0 | schematic, `divider` |
| divider_ratios | ratios counted | at least 13 | 13 | 13 | 13 | schematic, `divider` |
| divider_speed | highest input at which ratios 12, 23 and 24 count right | at least 12.8 GHz | 22 | 16 | 28 | schematic, `divider` |
| divider_preset | runs whose first edge is not 2 cycles later a preset step | 0 | 0 | 0 | 0 | schematic, `divider` |
| logic_failures | failed checks of the logic bench | 0 | 0 | | | model and logic, `logic` |
| logic_cases | cases of the logic bench | at least 6 | 20 | | | model and logic, `logic` |
| logic_reset_unknowns | output bits unknown after reset | 0 | 0 | | | logic, `logic` |
| flow_setup_slack | worst setup slack at 250 MHz, slow corner, 5% derate, routed | at least 0 ns | 2.672 | | | extracted layout of the logic, `flow` |
| flow_hold_slack | worst hold slack, fast corner, 5% derate, routed | at least 0 ns | 0.008 | | | extracted layout of the logic, `flow` |
| flow_route_violations | detailed-route violations of the logic | 0 | 0 | | | layout of the logic, `flow` |
| flow_derate | timing derate applied, early and late | at least 5% | 5.0 | | | extracted layout of the logic, `flow` |

Power is a row at typical; the ss and ff figures in parentheses are printed by the same run. The settling
run settles with a static phase error of -11.3, -24.9 and -4.8 ps (divider early) at tt, ss and ff. The
search trial starts from the deck's operating point, with the bias block's comparator reservoir held at
VDD/2 through it (left free, the operating point takes that source with its current off), and releases the
restart after 5 reference cycles, where the logic waits 38. In runs by hand of the bench while it changed
(schematic), a hold of 7 cycles moved the control-voltage figure from 1.40 to 1.43 mV at tt, and at ss the
5-cycle run read it about 0.18 mV low against a 9-cycle one, with the same decisions. At ff and -40 C the whole deck has no operating point, and the trial there ramps
the supply with the bias block's slow nodes and the ring's starving gates preset, hold following the supply, and
releases after 6 cycles. The lead near a ratio of 1 depends on the ring's phase at the
release, which the start sets: over every phase it stays within 68.8 to 83.8 degrees at N = 12 and 61.3 to
68.8 at N = 24 at tt, from the restart latency that the same runs measured (schematic). The trials run at period ratios of 0.959 to 0.989, where the lead reads 74.3 to 88.1
degrees; the lead rows are taken near a ratio of 1 from the same edges. The stretch row static_phase_error misses at ss (16.5 ps against 15, at the first case's code 4). The
comparator decides every case right at every corner, in the cold set and in the first trial after the bias
start, with the latch input's mean at least 4.89 times its seed-to-seed sigma (`doc/design_failures.md`, period comparator, for the group table
and the five attempts). The model's search sees leads of 52.4 to 85.2 degrees over the grid. The
jitter estimate is 1.85, 2.08 and 1.92 ps at tt, ss and ff (model, clean-clone CI run of commit bb2da4b, where tt runs its 6 GHz band at pump code 3), with the ring's starving
mirrors' gates filtered (70 kOhm and 0.7 pF on the foot gates, 50 kOhm and 1.2 pF on the head gates,
bypassed while `hold` is high). Before the filter it was 3.20, 2.60 and 3.41 ps on the earlier pump table
(the clean-clone CI run of commit 18cdff1), where the starving current gave 2.83 ps at tt and 3.24 at ff,
and 2.68, 2.49 and 3.02 ps on the table from the three corners' fits of the unfiltered ring (model bench by
hand on commit db85d0d). With the filter the shares at ss, the worst corner, are 1.43 ps from the loop
resistor, 1.03 from the pump, 0.82 from the ring's devices, 0.62 from the starving current and 0.44 from the
filter resistors; at ff the starving current still leads (1.33 of 1.92 ps). The aim of 2 ps at the
worst corner is missed at ss by 0.08 ps, where the starving current is no longer the largest share. The
flow rows sit in the tt column because the `flow` bench times its own slow and fast corners (Control logic,
Flow). Rows that are not met, and parts
of the specification that are not built yet, are listed in `signoff/pending`, which CI prints.

### Doubled wire loads

`make wireload X=2` reran every bench with corners at every corner with each local net's wire load doubled,
at commit bf30481, whose circuits are those of the CI run of commit a3f5a19 that gives the figures at the
estimate (`doc/wireload.md`, generated by `tools/wireload.sh`; schematic, and the model on the schematic's
fits). Of 163 row figures, 159 hold, `bandwidth_low` among them (3.78 MHz at ss against 3.5, from 4.16; the
pump table from the three corners' fits holds what the table from the typical bands did not, 3.47 MHz in the
run of commit 7f76d1b). The stretch row `static_phase_error` misses at ss at both loads (16.8 ps at
doubled loads), and three more rows miss, all at ss:

- `divider_speed`: the divider's highest counting input falls from 16 to 12 GHz against 12.8 (12.8 in the
  run of commit 7f76d1b, before the divider's restart presets were added).
- `loop_correction_sign`: one of the locked run's 9 checked cycles moved the filter's charge against the
  phase error. The error falls through 2.2 ps in that run, within the 16.5 ps of static phase error that
  the pump's zero-error charge gives at ss, which may carry a cycle's charge on its own; that cause was not
  checked.
- `bandwidth_margin_low`, the project's own 10% margin at 3 and 6 GHz: 3.78 MHz against 3.85.

The sweep's least bandwidth at ss is 3.51 MHz against 3.5 there. The misses are listed in `signoff/pending`
and not mended.

The `duty_error` miss of the run of commit 7f76d1b (2.17% at ss) was the bench's, not the detector's. Each
seed started at one open-loop code, 13 codes below its flip at ss, and the first read came while the
detector's averages still trailed by about 10 mV, so a settled 1 read as 0 and the spine duty of that hold
was still moving. The bench now starts each seed at the code nearest the nominal 50% point, interpolated
from two open-loop codes, and searches a window of 4 codes around it. The corrector's complement inverter is
built of repeated single-fin instances, and its enable flip-flop's stacks are 2 and 3 fins, which removes a
55 ps runt at ss with doubled wire loads; in this run `duty_error` holds at every corner.

### Closed duty loop

`make duty-loop CORNER=tt` closes `rtl/vesband_duty.sv`, in Icarus through `d_cosim` with the logic's
two-flip-flop synchroniser, around the transistor corrector at 6 GHz, from code 64, for the ten seeds of the
`duty` bench at input duties of 40 and 60%. It ran by hand at tt on the corrector of commit da74469 (schematic, 20 runs,
5111 CPU-seconds). Every run parked within one step of a flip code. The largest error was 1.05% (seed 83 at 60%,
codes 45 and 46, 48.95 and 49.27%), against the `duty` bench's 1.07% at tt. The loop settled in 179 to 627 ns
from 40% and 403 to 915 ns from 60%. In 18 runs it parked on the pair that the `duty` bench finds, with spine
duties within 0.04%. In two (seed 53 at 40%, seed 11 at 60%) it parked one code higher, where the bench's
error was the larger (0.90 against 0.58%, 0.73 against 0.38%): there the flip lies within about a tenth of a
step of a code, and the bench read that code 8 ns after a step of two codes.

### Whole transistor loop

`make loop CORNER=X FOUT=6.0e9` runs every block on transistors: the start of the locked run, a 30 ps error
at the first compared edge and, by default, 84 reference cycles after the release (about 400 ns). It ran by
hand at tt and ff with `SETTLE_CYCLES=134` (about 600 ns) on the circuits of commit 68cdddd, and at ss for
400 ns on those of commit 856323d, which lack only the pump's four gate-charge cancelling capacitors.
Figures are over the last 50 reference cycles. Since these runs `make loop` presets the filter from the whole
deck's own frequency, measured in a short run with the detector off (it prints `curve_start_offset_ppm`, the
error at the ring deck's voltage, and `preset_start_offset_ppm`): the ring deck's curve put the start 0.86%
and 1.25% slow at tt and ff, and the corrected preset starts within 170 ppm. With it (schematic, by hand on the working tree while the comparator was being redesigned), 600 ns at tt gave
54.7 ppm and 11.4 ps of wander (still the tail of the R-C1 zero, the static error settling at +4.9 ps), and
400 ns at ff gave 116.6 ppm and 23.4 ps, after the ring slowed by 0.04% in one step at about 268 ns for a
cause not found; those runs had other benches loading the machine and were not repeated.

| figure | tt, 600 ns | ss, 400 ns | ff, 600 ns |
|---|---|---|---|
| band, pump code | 5, 1 | 1, 0 | 9, 3 |
| error at the first compared edge | 30.1 ps | 30.2 ps | 29.9 ps |
| largest phase error | 89.9 ps at 126 ns | 42.7 ps at 82 ns | 133.1 ps at 130 ns |
| frequency error | 80.5 ppm | 8.3 ppm | 48.3 ppm |
| wander | 15.5 ps | 2.5 ps | 10.3 ps |
| mean phase error (divider late) | 18.6 ps | 9.2 ps | 39.1 ps |
| cycles per divider period other than 24 | 0 | 0 | 0 |
| power | 3.01 mW | 2.02 mW | 4.65 mW |
| CPU | 2149 s | 1464 s | 2268 s |

At ss the loop locks inside 400 ns. At tt and ff it is still settling after 600 ns: the frequency error is
within 100 ppm at both, and the wander misses 10 ps at both (15.5 and 10.3 ps). In both the error first grows
by 60 to 100 ps over about 60 ns, as if the whole deck started off frequency, and then decays with the zero
of R and C1 (about 210 ns); at tt it falls from 89.9 ps to 12.8 ps by 580 ns. The settling run, whose
oscillator is fitted to the ring alone, does not show this growth. The previous cut locked at tt in a 760 ns
run.

### Phase step on the whole transistor loop (`make step`)

`make step` ran by hand at tt and 4.75 GHz and at ss and ff at 6.0 GHz, each with `SETTLE_CYCLES=100` (400 ns
after the step). The whole decks ran on commit 31d1cb8 and the model bench beside each on commit 15a1c09
(`make step`'s own sequence, its static terms measured at the run's band, code and start). The start line
was read again from the same deck by `vmeas start` at commit 638c19f, the drift that vctrl does not
explain. Figures are the whole deck's (schematic) over its last 50 reference cycles.

| figure | tt, 4.75 GHz | ss, 6.0 GHz | ff, 6.0 GHz |
|---|---|---|---|
| band, pump code | 9, 5 | 1, 0 | 9, 5 |
| error at the first compared edge | 29.7 ps | 30.7 ps | 31.5 ps |
| largest phase error | 63.6 ps | 49.1 ps | 53.5 ps |
| frequency error | 109 ppm | 19 ppm | 380 ppm |
| wander | 21.6 ps | 4.0 ps | 75.3 ps |
| mean phase error (divider late) | -51.8 ps | -46.4 ps | -17.9 ps |
| cycles per divider period other than N | 0 | 0 | 0 |
| power | 2.98 mW | 2.04 mW | 4.67 mW |
| start uncertainty, 20 ns before the release | 303 ppm | 174 ppm | 451 ppm |
| model difference, start limit lifted by hand | 214% | 139% | 174% |
| CPU, whole deck and model bench | 3280 + 633 s | 3691 + 609 s | 4219 + 663 s |

Each comparison fails. The start's uncertainty is above its 40 ppm limit at every corner, so `make step`
refuses the comparison. The ring speeds up through the window by more than vctrl explains, after vctrl
dipped from its preset to 0.20 V as the varactors took their charge (Design failures, Whole transistor
loop). With the limit lifted, the model stays within 3 ps of zero at tt and between -3 and -9 ps at ss from
80 ns on, where the whole deck holds -40 to -63 ps from 120 ns on. At ss, with 19 ppm of frequency error left, that offset is
static. At tt and ff the loop is still settling at 400 ns, and at ff it still wanders by 75 ps. None of the
three stands for `make loop` yet (`whole_loop_corners`).

### CPU time

Each bench prints `cpu_s`, its wall seconds, which equal its CPU seconds with one thread a run. The figures
below are those of the clean-clone CI run of commit 532f9f9, with eight benches at a time on eight cores. Its
spec step took 2556 s and its faults 268 s, and CI took 2881 s in all. The next column gives the run of commit
a060a71. The `duty`, `comparator` and `search_trial` benches, unchanged between the two, took 658, 924 and 879 s
at tt against 587, 785 and 701 s there, so the machine ran 12 to 25% slower this time. The `model` bench now
measures its static terms at the 3.0 and 6.0 GHz bands (about 60 to 100 s a corner), and the locked run holds
its fixtures to 19.5 ns. The `first_trial` figure is from the clean-clone CI run of commit 8092baf, in
which the other benches added up to 17264 CPU-seconds and the spec step took 3756 s, the first-trial bench
ending last. Its time-out is five times its 2645 s run by hand on commit 08fb81f, seven decks at a time.
The `model_crossings` figures are from the clean-clone CI run of commit bb2da4b (four crossings at tt,
three at ss and two at ff, one after another).

| bench | tt | ss | ff | commit a060a71, tt, ss, ff | time-out |
|---|---|---|---|---|---|
| `loop` (with the model's fit for the step) | 1208 | 1158 | 1324 | 992, 909, 1103 | 160 min |
| `search_trial` (trials at N = 12 and 24) | 879 | 736 | 1152 | 701, 621, 1000 | 140 min |
| `comparator` (at ss with the cold set) | 924 | 1781 | 1086 | 785, 1546, 934 | 150 min |
| `first_trial` (at ss alone, 44 decks) | | 2302 | | | 225 min |
| `duty` | 658 | 657 | 811 | 587, 586, 710 | 70 min |
| `model` (with the jitter estimate and the target sweep) | 640 | 613 | 672 | 519, 492, 532 | 60 min |
| `model_crossings` (the model bench's fit at each crossing) | 2028 | 1507 | 1000 | | 200 min |
| `pfdcp` (with the spur runs) | 229 | 249 | 248 | 229, 213, 204 | 35 min |
| `divider` (with the preset checks) | 365 | 265 | 365 | 301, 239, 364 | 45 min |
| `bands` | 165 | 147 | 179 | 147, 136, 162 | 30 min |
| `pfd` | 42 | 46 | 46 | 36, 39, 39 | 10 min |
| `cp` | 12 | 15 | 11 | 13, 15, 13 | 20 min |
| `logic` | 17 | | | 14 | 10 min |
| `flow` | 311 | | | 298 | 30 min |
| faults `route_cut_short` and `search_sense` | 268 in all | | | 238 | |

Every time-out is at least five times the bench's slowest corner in the runs that set it, because a shared
machine can slow the decks three to four times (design review, DR-36). In the run of commit 532f9f9 the
benches added up to 17011 CPU-seconds and, with the two faults, to 17279, about 288 CPU-minutes. In the run
of commit 8092baf, with the first-trial bench, they add up to 19566 and with the faults to 19862, about 331
CPU-minutes. In the run of commit bb2da4b, with the `model_crossings` bench (4535 s), they add up to 23267
and with the faults to 23578, about 393 CPU-minutes, in 4434 s of CI, against the 200 that lets CI finish on
two cores and the 170 aimed at for the benches alone (`bench_cpu`). The same benches took 14479 CPU-seconds in
the run of commit a060a71 on a faster day.

At ff and -40 C neither the search trial's deck nor the whole loop deck has an operating point (every
solver set-up stops at the bias block's `mid` node). The locked run there starts its own deck from the supply
ramp with every preset as its initial state and releases at 20 ns, in place of a preset run and a placed run
that released at 61 ns. The search trial's cold start presets the bias block's slow nodes and the ring's
starving gates, and its hold now follows the supply: at the full level from the first instant it drained C1
into vref while vref was still near zero, and the bypassed ring did not run for 40 ns, so the trials had
waited 16 cycles and now wait 6. Its first N = 12 run at ff still stops short at a 6.7 ps step and runs
again at 3.3 ps. The `bands` runs of the middle codes are shorter, the divider's sweep clock is a B source
without breakpoints, the `pfd` and `pfdcp` fine-step windows are narrower, and the model bench's restart runs
end at the first output edge. The `duty` and `comparator` benches kept their decks: every shorter step,
looser tolerance or changed search path tried moved a figure or stopped a deck (Design failures, bench run
time). What remains is device evaluation in the kit's transistor model: 92 to 93% of the run time in the comparator, divider and model decks profiled with ngspice's `rusage`.

## Blocks

| block | file | transistors | job |
|---|---|---|---|
| `pfd` | `circuits/pfd.sp` | 102 | tristate TSPC phase-frequency detector with `enable`, tapered drivers for the pump's steering gates and the `wide` lock-window flag |
| `cp` | `circuits/cp.sp` | 81 | current-steering pump, 10 to 50 uA in 32 steps, four times in the acquisition gear, replica node held at vctrl, gate-charge cancelling capacitors |
| `loop_filter` | `circuits/loop_filter.sp` | 8 | 10 kOhm, 21 pF and 0.12 pF (0.58 to 0.68 pF at the corners with the ring's own load on vctrl), hold switch to VDD/2 and gear switch |
| `vco` | `circuits/vco.sp` | 112 | three-stage starved ring, RC filters on the starving mirrors' gates bypassed while `hold` is high, varactors, 5-bit bank of MOS units behind slvt transmission gates, ck and ckb buffers |
| `divider` | `circuits/divider.sp` | 142 | four 2/3 cells with range extension (8 to 31), TSPC first cell, synchronous restart from a 3-bit preset |
| `period_comparator` | `circuits/period_comparator.sp` | 398 | halving flip-flops, gated windows whose outputs reset holds low, steered pump with its sink set against the source in reset, differential integrator whose sides are exchanged for the first run, StrongARM latch |
| `bias` | `circuits/bias.sp` | 30 | pump current from VDD over a filter-kind resistor, switched-capacitor comparator current, VDD/2 |
| `dcc` | `circuits/dcc.sp` | 129 | code-controlled edge adjuster, spine buffer, RC duty detector with latch, glitch-free gate |

`circuits/vesband.sp` wires the blocks as in the diagram, with `pfd_enable` to the detector and
`dcc_enable` to the corrector. The duty corrector has one port beyond the plan's list, `ref`, which clocks
its duty latch, so that `duty_high` is latched on the rising edge of the reference. The divider has three,
`preset2` to `preset0`, which the logic's `preset` drives. The comparator's source and sink mirrors, six
160 nm instances each from a reference diode of six like instances, give about 10 uA, so its I/C is 0.8e8
V/s. The source and its diode sit below 10 kOhm each, which keeps the source's current within a ninth of
nominal from seed to seed at ff. Its idle paths end on a node of their own, which a pair compares with the
integrator outputs' average during reset to set the sink equal to the source; a 40 fF capacitor holds the
sink's gates through both runs. The integrator's inputs and outputs are exchanged for the first run alone,
so that its offset, acting through the pumps' output conductance for the length of each interval, changes
sign between the runs with the swap. Every steering switch has 12 fins, so that the sink's pmos switches
pass the 0.30 V summing nodes at ss, 0.665 V and -40 C and every path releases the same charge. Reset holds
both halved outputs low. The window on the divider gets no clock edge while the logic holds the divider in
restart, through the bias start and each hold wait, and its output would otherwise keep the level that
power-up left, which turns the steering switches partly on while the sink is calibrated.

Every transistor instance carries its source and drain junctions, because the kit's model cards give no
default geometry. One rule serves the whole project. A fin's source or drain is the diffusion between its
gate and the next one: half of the 54 nm contacted gate pitch less the 20 nm gate, so 17 nm along the fin,
across the 27 nm fin pitch. Each side of an instance of K fins therefore gets `asej` = `adej` = K x 459e-18 m2
and `psej` = `pdej` = K x 34 nm, the two 17 nm edges along the fin (the gate edge has its own term in the
model, and the edges between neighbouring fins merge). With the model's default junction capacitances this
is about 0.017 fF per fin and side at zero bias. The bench header defines the two figures (`fin_area`,
`fin_edge`) and every instance line writes its own fin count into them. Shared diffusion between fingers is
not counted, which errs on the heavy side.

The oscillator's bank is sized with every junction counted. Each bank unit is a 182-fin slvt MOS capacitor
with its diffusion on ground and its gate behind a transmission gate of 31 and 31 slvt fins (about 264 Ohm
at ss mid-rail, 3.5 ps with the unit against a 25 ps stage delay), so the node that floats when a unit is
off carries only the gate's own junction. A 1-fin clamp grounds the gate of every open unit. The ring's
inverters have 220 fins, the starving devices 1650, and the varactor 2120 fins a stage, which bridges 1.62
to 1.74 bank units over the 133 mV below VDD/2 at ss. The ring loads vctrl with its varactors' gates and
junctions, 0.491, 0.435 and 0.579 pF at tt, ss and ff (the model bench's ramp at code 8), which does not
follow cap_scale. C2 is therefore drawn at 0.12 pF, so that C1/C2 with that load is 34, 43 and 25 at tt, ss
and ff, against at least 24.

## Control logic

The logic in `rtl/` is synthesisable SystemVerilog on the reference clock, with an asynchronous active-low
reset released synchronously. `vesband_ctrl` holds the sequencer, the pump table and the synchronisers, and
instantiates the band search (`vesband_search`), the lock detector (`vesband_lock`), the APB registers
(`vesband_regs`) and the duty loop (`vesband_duty`). The registers and the sequence are described in
`doc/registers.md`. The pump table `rtl/vesband_pump_table.svh` is generated by `tools/pump_table_sv.awk` from
`benches/pump_table.txt`, which `make pump-table` writes from the model bench's fits at tt, ss and ff and
at the crossings of supply and temperature (Model, margins between the corners).

From reset release to lock the sequence takes 280 reference cycles (1.12 us) when the loop has settled by the
end of the acquisition gear: 38 cycles of bias start and hold, a search of 105 cycles, one closing cycle, 100
cycles of acquisition gear and 32 lock cycles. The search is 80 ns longer than the architecture's budget,
because each run of a trial must pass two pulses of the halved divider output, four divider periods, and the
first trials meet period ratios up to 2.5 at ss. The runs are 11, 8, 6, 5 and 5 cycles for the five trials.

The band is held from the search on and does not follow temperature. A fast part searched at -40 C loses lock
as it warms towards 125 C at every grid frequency, which is a failing case (schematic ring, by hand). The lock
detector then searches again with the spine held low, and software that expects a large change of
temperature can write CTRL.relock at a time of its choosing (Control logic registers, Sequence).

The divider's restart is released one cycle into each trial, on a reference edge, from a preset that the
logic takes from a per-ratio table (`rtl/vesband_preset_table.svh`, generated by `tools/preset_table_sv.awk`
from `benches/preset_table.txt`, which `make preset-table` writes from a typical `divider` run). Each step of
the 3-bit preset puts the divider's first output edge 2 oscillator cycles later, 7 to 15 clock edges after
the release, and the loop closes from preset 0. Near a ratio of 1 the halved divider output then leads the
halved reference by 49.5 to 84.1 degrees over N = 12 to 24 (table in `doc/registers.md`). Steps of 2 cycles
are 30 degrees at N = 12, so the 60 to 75 degrees aimed at are not reached at every ratio; ratio 12 sits at
69 to 84 degrees. The `search_trial` bench runs the last trial at N = 12 and at N = 24 and prints the lead of
each. The `comparator` bench decides its 20 mismatch seeds at 85 degrees, the table's largest lead rounded
up, with each seed's second run led one oscillator period away from its first, and the nominal circuit at 50
and 85 degrees, at ratios 0.4 and 2.5 and at 1.00 for its bias. The `first_trial` bench runs the search's
first trial as the logic runs it after power-up: from a supply step, the divider held low and the comparator
in reset for the 38 cycles of bias start and hold, then the divider released a cycle before two runs of 11
cycles and running on through both. It runs at ss, 0.665 V and -40 C, the nominal circuit at 50 and 85
degrees and the 20 seeds at 50, at ratios 0.99 and 1.01, a deck each. The model restarts its divider from the same
presets and interpolates the comparator's offset, fitted at the table's smallest and largest middle leads, by
each trial's lead.

| target | what it runs |
|---|---|
| `make lint` | Verilator `--lint-only -Wall` |
| `make synth-check` | Yosys `read_slang`, `synth` and `check -assert` |
| `make logic-reset` | the Icarus reset test, printing `reset_unknown_bits` |
| `make logic-bench` | the Verilated self-checking bench around the model, printing each case, `failures` and `cases` |

The `logic` bench of sign-off runs the last two.

### Flow

`make flow` (the `flow` bench, `benches/flow.sh`) runs the kit's stock OpenROAD flow for ASAP7 on
`vesband_ctrl` with `flow/config.mk` and `flow/vesband_ctrl.sdc`, on one core. Synthesis reads the
SystemVerilog through slang at the slow corner, and the flow repairs setup and hold at the slow and the fast
corners with a 5 ps hold margin before it routes and fills. The constraints are the 250 MHz reference, 20 ps
of clock uncertainty, a fifth of the period of input and output delay on the bus and the analog controls,
false paths from the asynchronous reset and the three synchronised analog flags, and a derate of 0.95 early
and 1.05 late.

`flow/timing.tcl` then times the routed database with the flow's extracted parasitics, one corner loaded at a
time, setup on the slow libraries and hold on the fast. It measures the derate as the stretch of the worst
register-to-register arrival against the same path with the derate cleared, so `derate_pct` is the derate
that the slacks were judged with. `tools/flow_figures.py` takes the detailed router's last violation count,
which must agree with its marker report, and the die and cell areas from the flow's metrics.
`tests/flow_test.sh`, part of `make test`, runs both on small cases in `tests/cases/flow`: a netlist whose
setup slack must grow by exactly 1 ns with a period 1000 ps longer and whose hold slack must fall by exactly
0.1 ns with 100 ps of hold uncertainty, derates of 8 and 3% told apart in both orders, two clocks each the
worse in turn, and a garbled constraint, a missing netlist, an unfinished route, a count that its report does
not list and missing metrics, each of which must fail.

| figure | value |
|---|---|
| setup slack, slow corner | 2.732 ns |
| hold slack, fast corner | 0.009 ns |
| detailed-route violations | 0 |
| derate, late and early | 5.0 and 5.0% |
| die | 19.8 by 19.8 um, 391.6 um2 |
| standard cells | 147.0 um2 at 47% utilisation, 1284 instances, 156 of them flip-flops |
| CPU | 267 s, of which 237 s in the flow's own steps and 135 s in detailed routing |

Figures are from the extracted layout of the routed logic, in the clean-clone CI run of commit e5bba6b, whose
databases after synthesis and routing are identical to those of `make flow-png` by hand at commit cebd46f,
which has the same flow inputs.
Each asynchronous-reset flip-flop of the kit carries an unused set pin, so 165 tie cells hold those pins and
the unused read-data bits. The picture below, `doc/logic_routed.png`, is generated by that `make flow-png`
(`tools/plot_layout.py`, klayout on the flow's GDS) and shows the first metal and the routing layers M2 to
M7.

![routed control logic](doc/logic_routed.png)

### Planted faults

Two faults of the specification's four are built. Each is a patch in `tests/faults/` that sign-off applies
to a copy of the project, and each is caught by a row that passes without it. The counts are those of the
clean-clone CI run of commit e5bba6b.

| fault | slip | caught by |
|---|---|---|
| `search_sense` | the band search keeps a trial bit when `faster` is low, the comparator read the wrong way round | `logic_failures` (19 of 19 cases fail) |
| `route_cut_short` | `DETAILED_ROUTE_END_ITERATION = 1` left in the flow's configuration, so routing stops after its second iteration | `flow_route_violations` (5) |

The two circuit faults are not built yet and are listed in `signoff/pending`.

## Model

The model in `model/` is an event-driven C++ simulator around the Verilated `vesband_ctrl`. Its events are
reference edges, divider edges found by integrating the oscillator's phase through the filter voltage, pump
switching and comparator strobes, and the two-node filter is advanced exactly between events. The `model`
bench (`benches/model.sh`) measures the blocks at its corner with short decks of its own: every band at VDD/2
and eight bands at nine control voltages (the others interpolated in period), the pump's dc current at codes
0 and 31 in both gears and its pfd-driven gain at codes 0, 2 and 31, hold level and resistance, idle leakage, the ring's load and current on the control node, the
divider's restart at N = 12, 17 and 24, and the comparator's offset. It writes `fit.txt` in its run folder,
runs band search and lock from reset at the 13 grid frequencies, and reports the linear loop with the
reference sampling delay at 3 and 6 GHz and over the target sweep below. The detector's reset width comes from the bench's own deck of the
pfd driving the pump at zero error; its 60 ps window is typed in, not measured.

The jitter is an estimate, because ngspice has no periodic noise analysis and its devices are silent in a
transient run. The model bench measures the ring's impulse sensitivity at the 6 GHz band with 24 charge
kicks of 1.5 fC a 24th of a cycle apart into each of the three ring nodes, one transient a node against a
run without kicks, and four kicks of twice the size that show the shift is linear (within 2.2 to 3.3%). It
takes each device's noise from `.noise` with the ring held at twelve phases of the cycle, flicker included. It adds the starving current from the bias block
and the ring's mirrors, the pump at its on-time share, the loop resistor, the bias current into the pump,
the reference buffer and the divider (the divider as seven gate stages like the reference buffer's, an
estimate). The model turns each source into phase noise, shapes it by its transfer through the linear loop
and integrates from 1 to 125 MHz at 6 GHz, printing `jitter_ps` and each source's share. `make noise-check`
drives a seeded Gaussian current into one ring node for 300 cycles and compares the per-cycle variance of
its edges with the variance that the measured sensitivity predicts (1.02 times at tt). The plots
`doc/phase_noise_tt.png`, `_ss.png` and `_ff.png` come from `make noise` (`tools/plot_noise.py`).

The pump's gain in the model is the slope that the pfd drives, not its dc current. The model bench's pump
deck, the pfd driving the pump into VDD/2 as in the zero-error deck, goes on from its zero-error cycles at
code 2 to phase errors of -40, -20, 20 and 40 ps at codes 2, 0 and 31, with three zero-error cycles after
each code change, and `vmeas gains` fits each side's charge per cycle against the error by least squares.
The fit takes these slopes (`pump_slope`), interpolated by code, for the linear loop and for the event
model's pulses. The gear keeps its dc currents. The slopes lie 0.5 to 4.9% below the dc currents at every corner
(model bench fits, schematic). The charge at zero error is given over the slope at its own code, and the
event model adds nothing for the overlap of the two pulses in reset, whose net charge is part of the
measured zero-error charge.

### Margins between the corners

The bands move against the 250 MHz grid between parts, so any target can sit at a band's edge. The model
bench sweeps the target from 3.0 to 6.0 GHz in 10 MHz steps on its corner's fit. For each target it takes
every band that the binary search at VDD/2 can end on when each trial within the comparator's 1%
resolution of the target may be decided either way, locks it on the fitted curve at the ratio of target to
reference, and takes the linear loop there. It prints the least and greatest bandwidth, the least phase
margin and the range of control voltage over the sweep (`sweep_*`). The rows at 3 and 6 GHz take the grid's
search and lock with the comparator's offset as fitted and again at either edge of its resolution, and
print the least and greatest of the three.

`make pump-table` runs the model bench's fit at tt, ss and ff, and the `model_crossings` bench at each
corner (Model, crossings of supply and temperature), and then `vesband_model table`. For each band it
takes the codes whose worst point over the three sweeps holds 3.5 to 9 MHz and 55 degrees, and 3.85 to
8.2 MHz at the 3.0 and 6.0 GHz targets. Among those it keeps the codes that also hold 3.5 to 9 MHz and 55
degrees at every band that the search picks at the crossings at 3.0 and 6.0 GHz, with the comparator's
offset as fitted and at either edge of its resolution, and gives the band the one with the largest margin
over the sweeps. Where no code holds the sweeps and the crossings together, the band takes the code with
the largest least margin over both among the codes that hold the sweeps. A band that no sweep reaches takes
the code of the nearest band that one does. The table is the same at every corner.

| figure (model) | tt | ss | ff | limit |
|---|---|---|---|---|
| sweep, least bandwidth | 3.79 MHz | 3.53 | 3.79 | at least 3.5 |
| sweep, greatest bandwidth | 8.09 MHz | 7.94 | 8.98 | at most 9 |
| sweep, least phase margin | 66.6 deg | 67.9 | 58.6 | at least 55 |
| sweep, control voltage | 0.245 to 0.383 V | 0.233 to 0.359 | 0.264 to 0.407 | |
| 3 and 6 GHz, bandwidth, all three offsets | 4.07 to 6.49 MHz | 4.16 to 6.71 | 7.34 to 7.35 | 3.85 to 8.2 |
| 3 and 6 GHz, least phase margin | 67.1 deg | 69.1 | 63.8 | at least 55 |

These figures come from the model bench in the clean-clone CI run of commit bb2da4b, whose table holds
the crossings as well. The sweep's figures and those at ss and ff equal the run of commit a3f5a19, whose
table `make pump-table` chose from the corners' `FIT_ONLY=1` model bench runs of the ring with its filtered
starving gates (the filter moves the locked ring by 0.05% at most); at tt the 6 GHz band's code 3 for 4
lowers the greatest bandwidth at 3 and 6 GHz from 7.09 MHz. With the table before that, from the typical bands alone and the
dc pump currents, the same sweep on the fits of the commit before C2 was drawn at 0.12 pF gave 3.12 to 6.87
MHz at ss and a phase margin down to 55.2 degrees at ff. The sweep's bandwidth is within 1% of its window at
ss and ff: the bands whose gain falls most over the lock range (9, 11 and 12) have a ratio of greatest to
least bandwidth over the three corners of nearly 9 to 3.5, so one code a band holds them with little to spare.

### Crossings of supply and temperature

The `model_crossings` bench runs at each corner the model bench's fit (`FIT_ONLY=1`) at every crossing of
0.665 and 0.735 V with -40 and 125 C on the corner's process and passives, all but the corner's own supply
and temperature, which the model bench runs. The fits wait 24 zero-error cycles at the first pump code and
6 at each other before the gain points, since at 0.665 V and -40 C the pump's zero-error charge settles
only 7 (tt) to 13 (ss) cycles after the detector's enable. The model then reads the linear loop at 3 and 6
GHz as the model bench does, and the bench prints the least and greatest bandwidth and the least phase
margin over its crossings. The fast process at 0.665 V and -40 C is not run: there the pump deck has no
operating point under any of the bench's solver set-ups (`signoff/pending`).

At the fast process and 125 C 6 GHz falls on bands 5 to 7, where the fast ring's gain is 4.5 to 5.7
GHz/V, and with the table from the three corners alone the bandwidth there was 9.60 MHz at 0.665 V and 9.28
MHz at 0.735 V. The table over the crossings lowers bands 5, 7 and 22 by one code each (to 3, 4 and 12)
and raises band 17 from 10 to 11. At tt, 0.665 V and -40 C the comparator at the low edge of its
resolution keeps band 17 for 3.0 GHz, which locks at 0.372 V where the ring's gain is 0.75 GHz/V: 3.11 MHz
against 3.5, from 2.96. A code high enough to reach 3.5 MHz there takes the ff sweep at 4.06 GHz, on the
same band, past 9 MHz, so that miss stays listed.

| crossing (model) | 3 GHz bandwidth | 6 GHz bandwidth | least phase margin | 6 GHz band and code | before, least and greatest bandwidth |
|---|---|---|---|---|---|
| tt, 0.665 V, -40 C | 3.11 to 5.38 MHz | 6.14 | 65.0 deg | 3, 2 | 2.96, 6.14 |
| tt, 0.665 V, 125 C | 6.07 | 7.56 | 67.5 | 3, 2 | 5.74, 7.56 |
| tt, 0.735 V, -40 C | 5.93 | 6.55 | 67.4 | 7, 4 | 5.93, 7.17 |
| tt, 0.735 V, 125 C | 4.14 to 6.64 | 7.48 | 66.9 | 5, 3 | 4.14, 8.24 |
| ss, 0.665 V, -40 C | 4.96 | 3.93 | 70.5 | 1, 0 | 3.93, 4.96 |
| ss, 0.735 V, -40 C | 5.12 to 6.14 | 5.25 | 69.1 | 5, 3 | 5.12, 6.14 |
| ss, 0.735 V, 125 C | 6.13 to 7.21 | 6.37 | 68.1 | 3, 2 | 5.76, 7.21 |
| ff, 0.665 V, 125 C | 5.63 to 7.98 | 8.76 | 63.6 | 5, 3 | 5.63, 9.60 |
| ff, 0.735 V, 125 C | 7.43 to 8.75 | 8.53 | 63.8 | 7, 4 | 7.43, 9.28 |

A range is over the comparator's offset as fitted and at either edge of its resolution. The figures come
from the `model_crossings` bench in the clean-clone CI run of commit bb2da4b; the figures before, with the
table of commit df645f4, come from `vesband_model bench` of that commit on the same fits, made by hand with
the bench's wait. The sweep over every target and search
outcome is not held at the crossings: it reaches 2.63 MHz at ss, 0.665 V, -40 C and 11.53 MHz at ff,
0.735 V, 125 C, and it is printed in each crossing's `bench.log` and gates nothing.

`make grid` runs the model bench at every corner and prints one table of frequency, corner, band, pump code,
locked control voltage and lock time. `make step CORNER=tt FOUT=4.75e9` runs the whole transistor loop and
the model's fit at the same corner and prints the two phase-step responses side by side (Results, phase step
on the whole transistor loop).

The model's two static terms are tables taken where the loop runs them. The pump's charge per cycle at zero
phase error is measured with the pfd driving the pump at the pump code and locked control voltage of the 3.0
and 6.0 GHz bands, and the model interpolates it in the code's dc current. The ring's dc current into vctrl
is measured at those bands and voltages, and interpolated by band. The loop bench and `make step` add their
own run's point by the same method. At tt the ring's current is -72.7 nA at the 6 GHz band and -5.5 nA at the
3 GHz band, where one figure from band 8 (-58.2 nA) had stood for every band.

## Crossings

`make crossings` runs each block's shortest bench, outside sign-off, at the crossings that the supply,
temperature and passive ranges allow. Figures are from runs by hand (schematic). The comparator and dcc rows
are from runs on the circuits of commit e35b9f4 (`make crossings BENCHES="comparator dcc_tt"`), the
comparator at the leads of 50 and 85 degrees that its bench now uses. The pfd rows at every crossing, and
the divider's at the slow and cold and at the fast crossing with high passives, were rerun on this
commit's faster benches and equal the earlier runs. The other rows are from runs of earlier commits whose
circuits have not changed since.

| block, bench | ss, 0.665 V, -40 C | ff, 0.665 V, 125 C | ss with res and cap 0.8 | ff with res and cap 1.2 |
|---|---|---|---|---|
| vco, `bands` (ideal 10 uA ring current) | f(0, VDD/2) 8.06 GHz, f(31, VDD/2) 2.11, overlap 57% | 8.92, 2.09, 66% | 6.62, 1.77, 62% | 12.23, 2.72, 69% |
| divider, `divider` | 0 errors, 0 preset errors, 18 GHz | 0, 0, 24 GHz | 0, 0, 16 GHz | 0, 0, 28 GHz |
| bias, `bias` | ring 2.37 uA, pump 7.83 uA, comparator 10.62 uA, start-up 64.5 ns | ring 18.65 uA, pump 12.11 uA, comparator 8.24 uA | ring 11.28 uA, pump 11.67 uA, comparator 7.91 uA | ring 10.62 uA, pump 8.87 uA, comparator 12.57 uA |
| dcc, `dcc_tt` | spine 50.78%, 0 polarity errors | 50.31%, 0 | 49.83%, 0 | 51.30%, 0 |
| period_comparator, `comparator` | 0 of 40 mismatch decisions wrong, 0 nominal, bias 7.58 ps, margin 7.25 sigma | 2, 0, 27.76 ps, 0.39 | 0, 0, 17.60 ps, 6.01 | 0, 0, 0.21 ps, 4.85 |
| pfd, `pfd` | 0 wide in the window, 0 missed, window 65 ps, pulse 64.6 ps | 0, 0, 60 ps, 55.6 ps | 0, 0, 55 ps, 75.6 ps | 0, 0, 80 ps, 43.4 ps |
| cp, `cp` | flatness 2.44%, hold 68.4 ns | 3.36%, 29.7 ns | 3.80%, 33.5 ns | 3.08%, 61.8 ns |

The bias block's transistor-only ring current falls to a quarter of its value at the slow and cold crossing
and rises by 87% at the fast and hot one. The `bands` bench rerun by hand on those currents in place of the
ideal 10 uA, on the oscillator of commit bcf6bac (schematic), keeps every band row: at ss, 0.665 V, -40 C with 2.37 uA, f(0, VDD/2) is 6.78 GHz, f(31, VDD/2)
1.76 GHz and the least overlap 57.4%; at ff, 0.665 V, 125 C with 18.65 uA, 9.25 GHz, 2.17 GHz and 65.7%,
with f(0, VDD) at 10.36 GHz. The slow and cold figure has 12% of margin left over the 6.06 GHz row.

The period comparator's sink passes the 0.30 V summing nodes at the slow and cold crossing, which the
comparator bench also runs at its slow corner, with rows of its own. At ff, 0.665 V and 125 C two seeds are
wrong and the latch input's sigma at 0.99 is 131 mV: each window's precharge node floats high through the
clock's high phase and its pull-down stack leaks it away there, so a halved output toggles in mid-phase on
seeds with a low threshold in that stack. A weak keeper on each precharge node mends it, but on the offsets
that the keeper's own draw shifts for every later device, the cold set at ss loses one decision and the ff
margin falls to 3.67 sigma, so the keeper waits for a larger cold margin (Design failures, period
comparator). The nominal bias at 125 C, 27.8 ps at ff and 0.665 V and 17.6 ps at ss with the low
passives, comes mostly from the integrator's loads and input pair, whose gain falls when hot. Both are
listed as `crossings`. On commit 08fb81f, whose comparator holds its halved outputs low in reset, the
comparator bench at ff, 0.665 V and 125 C reads 2 of 40 wrong and a bias of 27.91 ps.

The `first_trial` bench ran by hand on commit 08fb81f at the cold crossings of every process and supply
and at the fast and hot one (`make crossings BENCHES=first_trial` with those crossings, schematic, each
at its process's own passives, 44 decisions each).

| crossing | wrong decisions | seeds at 0.99, mean and sigma | seeds at 1.01, mean and sigma | margin |
|---|---|---|---|---|
| tt, 0.665 V, -40 C | 0 | 19.80, 2.40 mV | -24.72, 4.36 mV | 5.67 sigma |
| tt, 0.735 V, -40 C | 0 | 23.41, 2.40 mV | -23.49, 4.32 mV | 5.43 sigma |
| ss, 0.665 V, -40 C (sign-off) | 0 | 15.50, 1.57 mV | -19.28, 2.98 mV | 6.47 sigma |
| ss, 0.735 V, -40 C | 0 | 17.87, 1.84 mV | -19.94, 3.13 mV | 6.37 sigma |
| ff, 0.665 V, -40 C | 0 | 27.19, 3.47 mV | -30.62, 6.57 mV | 4.66 sigma |
| ff, 0.735 V, -40 C | 0 | 33.73, 3.13 mV | -26.20, 6.18 mV | 4.24 sigma |
| ff, 0.665 V, 125 C | 3 | 19.74, 74.61 mV | -35.92, 66.86 mV | 0.26 sigma |

At ff, 0.665 V and 125 C seeds 1209, 1215 and 1216 are wrong, the seeds whose window precharge node leaks
away in the comparator bench there, and that case is listed with it as `crossings`.

The loop's bandwidth and phase margin at the crossings of supply and temperature are a sign-off bench of
their own, `model_crossings` (Model, crossings of supply and temperature).

## Tools

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, g++, GNU make, Python 3.11 or later
(the wire-load table and its test), OpenROAD with the OpenROAD flow scripts and their ASAP7 platform under
`$FLOW_HOME` (default `/opt/orfs/flow`), and the sign-off command `signoff`. `make flow-png` also needs the
klayout Python module, taken from `$PYTHON_EXE` where it is set. `make noise` installs matplotlib into
`build/python` where the system has none. `signoff run signoff/vesband.toml` runs every bench at the typical, slow and fast corners and
holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Setup, on a machine with the tools above:

```
make tools
```

Test command (the measurement code's and the model's tests):

```
make test
```

Benches by hand, each in its own folder under `build/runs` (or under `RUNS`):

```
make loop CORNER=tt FOUT=6.0e9       # the whole transistor loop, about 400 ns
make loop-runs CORNER=tt FOUT=6.0e9  # the settling run and the ten locked cycles that sign-off runs
make bands CORNER=ff
make pfd CORNER=ss
make pfdcp CORNER=tt
make cp CORNER=tt
make divider CORNER=tt
make bias CORNER=ff
make comparator CORNER=ss            # 20 mismatch seeds and the nominal cases
make first-trial CORNER=ss           # the first band-search trial after the bias start, ss at -40 C
make model-crossings CORNER=ff       # the model's loop at 3 and 6 GHz at the supply and temperature crossings
make duty CORNER=ff                  # 10 mismatch seeds at input duty 40, 50 and 60%
make duty-loop CORNER=tt             # the closed duty loop, logic in Icarus, ten seeds (about 85 CPU-minutes)
make crossings JOBS=4                # each block's shortest bench at the four crossings
make wireload X=2                    # every corner bench at doubled wire loads and at the estimate
make model                           # the Verilated model, which the model and loop benches need
make grid                            # search and lock in the model at every step and corner
make step CORNER=tt FOUT=4.75e9      # model and whole transistor loop, phase step side by side
make noise CORNER=ff                 # the model bench, then the phase noise by source as doc/phase_noise_ff.png
make noise-check CORNER=tt           # a seeded random current into the ring against the predicted variance
make lint synth-check logic-reset logic-bench
make flow                            # the logic through the stock OpenROAD flow, routed and timed (about 5 minutes)
make flow-png                        # make flow, then doc/logic_routed.png from its GDS
```

The logic needs Verilator, Icarus Verilog and Yosys with `read_slang`; `.ci/run` stops with a message when
one of them is missing.

`.ci/run` installs what it uses, builds, runs the test command and then `signoff run` on every configuration in
`signoff/`.
