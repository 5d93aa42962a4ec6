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

Every figure below comes from the transistor schematics in ngspice 45 (no layout exists), at the corner
named. Limits are the specification's. The figures of the sign-off rows come from `signoff run
signoff/vesband.toml` in a local run of `.ci/run` on a clean clone with an empty HOME, on commit 2385f13,
whose circuits and benches are those of this commit (SIGNOFF OPEN, 1319 s in all); the whole transistor loop comes from `make loop`, run by hand.

The `loop` bench runs the two runs that the specification allows in place of the whole transistor loop
in CI. Both ramp the supply over 1 ns with the detector disabled and the filter preset, release the
divider at 61 ns and enable the detector 1 ns before the first compared reference edge.

- The settling run has the transistor pfd, cp, loop_filter and bias around an oscillator and a divider
  fitted at the corner: the chosen band's frequency against control voltage, measured on the ring with
  the bias block's current, the ring's load on the control node, and the divider's first edge after a
  restart. It starts 30 ps from lock and runs 150 reference cycles. Its figures are taken over the last 50.
- The locked run is ten reference cycles of the whole transistor deck, started 20 ps from lock. It counts
  oscillator cycles per divider period, checks that the filter's charge moves with the phase error in
  every cycle with 2 ps or more (less the drift that the deck shows in the cycle before the detector is
  enabled), and gives the power.

| row | figure | limit | tt | ss | ff | run | status |
|---|---|---|---|---|---|---|---|
| lock_typical_frequency | oscillator against 24 x reference, last 50 cycles | at most 100 ppm | 9.1 ppm | | | settling run | met |
| lock_typical_wander | reference-to-divider phase, peak to peak, last 50 cycles | at most 10 ps | 1.15 ps | | | settling run | met |
| lock_frequency | as lock_typical_frequency | at most 100 ppm | 9.1 ppm | 2.1 ppm | no figure | settling run | met at tt and ss; pending at ff, where the bench stops in a short run of the whole deck |
| lock_wander | as lock_typical_wander | at most 10 ps | 1.15 ps | 0.28 ps | no figure | settling run | as lock_frequency |
| power | every analog block, locked at 6 GHz | at most 16 mW | 2.58 mW | | | locked run | met |
| loop_count | oscillator cycles per divider period other than 24 | 0 | 0 | 0 | no figure | locked run | met at tt and ss; pending at ff |
| loop_correction_sign | cycles whose charge moved against the error | 0 | 0 | 0 | no figure | locked run | met at tt and ss; pending at ff |
| loop_correction_cycles | cycles judged | at least 5 | 10 | 10 | no figure | locked run | met at tt and ss; pending at ff |
| band_low_edge | lowest frequency of the contiguous bands | at most 3.0 GHz | 2.221 | 1.802 | 2.581 | `bands` | met |
| band_high_edge | highest frequency of the contiguous bands | at least 6.0 GHz | 9.086 | 6.864 | 11.450 | `bands` | met |
| band_overlap | least overlap of adjacent bands in 3 to 6 GHz | at least 30% | 64.0 | 62.0 | 67.5 | `bands` | met |
| band_code0_half_supply | code 0 at VDD/2 | at least 6.06 GHz | 8.384 | 6.361 | 10.496 | `bands` | met |
| band_code31_half_supply | code 31 at VDD/2 | at most 2.97 GHz | 2.323 | 1.871 | 2.725 | `bands` | met |
| band_order | codes out of order | 0 | 0 | 0 | 0 | `bands` | met |
| pump_flatness | pump current over 0.2 to 0.5 V | at most 5% | 2.96 | 3.80 | 3.08 | `cp` | met |
| hold_settling | R-C1 node within 5 mV of VDD/2 from a rail | at most 100 ns | 47.2 | 69.7 | 29.7 | `cp` | met |
| pfd_wide_in_window | wide set within 40 ps of zero error, pump as load | 0 | 0 | 0 | 0 | `pfd` | met |
| pfd_wide_missed | wide clear 80 ps or more from zero error | 0 | 0 | 0 | 0 | `pfd` | met |
| pfdcp_slope_low | least slope of charge against error over the pump current | at least 0.85 | 0.936 | 0.948 | 0.925 | `pfdcp` | met |
| pfdcp_slope_high | greatest slope over the pump current | at most 1.15 | 1.092 | 1.091 | 1.125 | `pfdcp` | met |
| pfdcp_monotonic | non-monotonic steps | 0 | 0 | 0 | 0 | `pfdcp` | met |
| pfdcp_settling | zero-error charge settled after the enable | at most 20 ns | 0 | 0 | 0 | `pfdcp` | met |
| static_phase_error (stretch) | zero-error charge over the pump current | at most 15 ps | 10.9 | 12.2 | 12.4 | `pfdcp` | met |
| divider_count | wrong counts, N = 12 to 24 | 0 | 0 | 0 | 0 | `divider` | met |
| divider_ratios | ratios counted | at least 13 | 13 | 13 | 13 | `divider` | met |
| divider_speed | highest input at which ratios 12, 23 and 24 count right | at least 12.8 GHz | 26 | 20 | 28 | `divider` | met |

The settling run settles with a static phase error of -8.9, -20.8 and -7.0 ps (divider early) at tt, ss
and ff, and the detector's zero-error pulse is 49, 66 and 39 ps wide. The model, comparator, duty, jitter,
logic and flow rows and the reference spur have no bench yet. Rows that are not met, and parts of the
specification that are not built yet, are listed in `signoff/pending`, which CI prints.

### Whole transistor loop

`make loop CORNER=tt FOUT=6.0e9` runs every block on transistors: the same start as the locked run and a
30 ps error at the first compared edge. It ran at tt only, twice: with 84 reference cycles after the
release (about 400 ns in all, the default) and with `SETTLE_CYCLES=175` (about 760 ns, 2832 CPU-seconds).
The script of the first run stopped after its simulation, because it had been edited while it ran, so its
figures were measured by hand with `vmeas` on that run's waveforms.

| figure | 400 ns run | 760 ns run |
|---|---|---|
| error at the first compared edge | 30.3 ps | 30.3 ps |
| phase error, largest, at about 140 ns | 70.8 ps | 70.8 ps |
| frequency error, last 50 cycles | 188 ppm | 0.25 ppm |
| wander, last 50 cycles | 37.3 ps | 0.08 ps |
| mean phase error, last 50 cycles (divider late) | 43.2 ps | 26.7 ps |
| cycles per divider period other than 24 | 0 | 0 |
| power, last 50 cycles | 2.58 mW | 2.58 mW |

The whole transistor loop locks. The phase error rises to 70.8 ps and settles to a static 26.7 ps by
about 450 ns, so the 400 ns run ends while it is still settling and misses the lock limits there. After
the release the whole deck runs about 0.07% slow for some tens of nanoseconds, most likely because its
control node is still about 1 mV off, and the loop corrects a frequency offset slowly, through the zero
of R and C1 (about 180 ns). The static 26.7 ps is larger than the settling run's 8.9 ps. With the
detector idle the whole deck's filter loses about 50 nA, which the loop holds with about 16 ps of extra
error.

### CPU time

Each bench prints `cpu_s`. The figures below are those of the same CI run, with eight benches at a
time on eight cores. Its spec step took 1312 s, and the benches add up to about 125 CPU-minutes.

| bench | tt | ss | ff |
|---|---|---|---|
| `loop` | 1205 | 1144 | stopped |
| `pfdcp` | 651 | 710 | 1155 |
| `divider` | 222 | 184 | 244 |
| `pfd` | 153 | 156 | 146 |
| `bands` | 100 | 92 | 108 |
| `cp` | 8 | 8 | 8 |

## Blocks

| block | file | transistors | job |
|---|---|---|---|
| `pfd` | `circuits/pfd.sp` | 102 | tristate TSPC phase-frequency detector with `enable`, tapered drivers for the pump's steering gates and the `wide` lock-window flag |
| `cp` | `circuits/cp.sp` | 81 | current-steering pump, 10 to 50 uA in 32 steps, four times in the acquisition gear, replica node held at vctrl |
| `loop_filter` | `circuits/loop_filter.sp` | 8 | 10 kOhm, 21 pF and 0.87 pF, hold switch to VDD/2 and gear switch |
| `vco` | `circuits/vco.sp` | 59 | three-stage starved ring, varactors, 5-bit bank, ck and ckb buffers |
| `divider` | `circuits/divider.sp` | 114 | four 2/3 cells with range extension (8 to 31), TSPC first cell, synchronous restart |
| `period_comparator` | `circuits/period_comparator.sp` | 217 | halving flip-flops, gated windows, steered pump, differential integrator, StrongARM latch |
| `bias` | `circuits/bias.sp` | 30 | pump current from VDD over a filter-kind resistor, switched-capacitor comparator current, VDD/2 |
| `dcc` | `circuits/dcc.sp` | 116 | code-controlled edge adjuster, spine buffer, RC duty detector with latch, glitch-free gate |

`circuits/vesband.sp` wires the blocks as in the diagram, with `pfd_enable` to the detector and
`dcc_enable` to the corrector. The duty corrector has one port beyond the plan's list, `ref`, which clocks
its duty latch, so that `duty_high` is latched on the rising edge of the reference.

Every transistor instance carries its source and drain junctions, because the kit's model cards give no
default geometry. One rule serves the whole project. A fin's source or drain is the diffusion between its
gate and the next one: half of the 54 nm contacted gate pitch less the 20 nm gate, so 17 nm along the fin,
across the 27 nm fin pitch. Each side of an instance of K fins therefore gets `asej` = `adej` = K x 459e-18 m2
and `psej` = `pdej` = K x 34 nm, the two 17 nm edges along the fin (the gate edge has its own term in the
model, and the edges between neighbouring fins merge). With the model's default junction capacitances this
is about 0.017 fF per fin and side at zero bias. The bench header defines the two figures (`fin_area`,
`fin_edge`) and every instance line writes its own fin count into them. Shared diffusion between fingers is
not counted, which errs on the heavy side.

## Tools

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, g++ and GNU make, and the sign-off
command `signoff`. `signoff run signoff/vesband.toml` runs every bench at the typical, slow and fast corners and
holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Setup, on a machine with the tools above:

```
make tools
```

Test command (the measurement code's tests):

```
make test
```

Benches by hand, each in its own folder under `build/runs`:

```
make loop CORNER=tt FOUT=6.0e9       # the whole transistor loop, about 400 ns
make loop-runs CORNER=tt FOUT=6.0e9  # the settling run and the ten locked cycles that sign-off runs
make bands CORNER=ff
make pfd CORNER=ss
make pfdcp CORNER=tt
make cp CORNER=tt
make divider CORNER=tt
make bias CORNER=ff
```

`.ci/run` installs what it uses, builds, runs the test command and then `signoff run` on every configuration in
`signoff/`.
