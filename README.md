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

Every figure below comes from the transistor schematics in ngspice (no layout exists), at the corner named,
from the run given in the last column. Limits are the specification's. The closed-loop figures come from the
`loop` bench, which picks the band and control voltage on the oscillator at the corner, then powers up the
whole transistor deck, releases the divider at 25 ns with a phase error of about 18 ps at the first edge,
and runs to 450 ns. The transistor loop does not settle yet: it rings slowly within about 110 ps at tt.

All figures come from `signoff run signoff/vesband.toml` in the local run of `.ci/run` on commit 48fe826
(schematic, ngspice 45). The frequency error was printed with its sign there (-953 ppm at tt, -3561 ppm at ss); the bench now prints its size. A blank corner is not run at that corner by the row.

| row | figure | limit | tt | ss | ff | source | status |
|---|---|---|---|---|---|---|---|
| lock_typical_frequency | oscillator against 24 x reference, last 50 cycles | at most 100 ppm | 953 ppm | | | schematic, `loop` | not met, pending |
| lock_typical_wander | reference-to-divider phase, peak to peak, last 50 cycles | at most 10 ps | 203 ps | | | schematic, `loop` | not met, pending |
| power | every analog block, locked at 6 GHz | at most 16 mW | 2.53 mW | | | schematic, `loop` | met |
| lock_frequency | as lock_typical_frequency | at most 100 ppm | 953 ppm | 3561 ppm | no figure | schematic, `loop` | not met, pending; the ff deck stops at power-up |
| lock_wander | as lock_typical_wander | at most 10 ps | 203 ps | 714 ps | no figure | schematic, `loop` | not met, pending; the ff deck stops at power-up |
| band_low_edge | lowest frequency of the contiguous bands | at most 3.0 GHz | 2.221 | 1.802 | 2.581 | schematic, `bands` | met |
| band_high_edge | highest frequency of the contiguous bands | at least 6.0 GHz | 9.085 | 6.864 | 11.450 | schematic, `bands` | met |
| band_overlap | least overlap of adjacent bands in 3 to 6 GHz | at least 30% | 64.0 | 62.0 | 67.5 | schematic, `bands` | met |
| band_code0_half_supply | code 0 at VDD/2 | at least 6.06 GHz | 8.383 | 6.361 | 10.496 | schematic, `bands` | met |
| band_code31_half_supply | code 31 at VDD/2 | at most 2.97 GHz | 2.323 | 1.871 | 2.725 | schematic, `bands` | met |
| band_order | codes out of order | 0 | 0 | 0 | 0 | schematic, `bands` | met |
| pump_flatness | pump current over 0.2 to 0.5 V | at most 5% | 3.07 | 3.99 | 3.05 | schematic, `cp` | met |
| hold_settling | R-C1 node within 5 mV of VDD/2 from a rail | at most 100 ns | 47.2 | 69.7 | 29.7 | schematic, `cp` | met |
| pfd_wide_in_window | wide set within 40 ps of zero error | 0 | 0 | 0 | 0 | schematic, `pfd` | met |
| pfd_wide_missed | wide clear 80 ps or more from zero error | 0 | 0 | 0 | 0 | schematic, `pfd` | met |
| divider_count | wrong counts, N = 12 to 24 | 0 | 0 | 0 | 0 | schematic, `divider` | met |
| divider_speed | highest input at which ratios 12, 23 and 24 count right | at least 12.8 GHz | 20 | 14 | 26 | schematic, `divider` | met in that run's figures; the row replaced a goal that the tool could not evaluate |
| loop_count | oscillator cycles per divider period other than 24 | 0 | 0 | 0 | no figure | schematic, `loop` | pending at ff |

Other figures printed by the same run, which no row holds: the zero-error pulse width of the phase
detector is 32.5 ps at tt, 43.7 ps at ss and 25.1 ps at ff, and its lock window is 60, 75 and 55 ps on
either side. The oscillator draws 1.85 mW at 6 GHz at tt. The divider counts up to 20, 14 and 26 GHz.
The comparator, lock time, bandwidth, phase margin, jitter, duty and logic rows have no bench yet.


Rows that are not met, and parts of the specification that are not built yet, are listed in
`signoff/pending`, which CI prints.

## Blocks

| block | file | transistors | job |
|---|---|---|---|
| `pfd` | `circuits/pfd.sp` | 55 | tristate TSPC phase-frequency detector with the `wide` lock-window flag |
| `cp` | `circuits/cp.sp` | 45 | current-steering pump, 10 to 50 uA in 32 steps, four times in the acquisition gear |
| `loop_filter` | `circuits/loop_filter.sp` | 8 | 10 kOhm, 21 pF and 0.87 pF, hold switch to VDD/2 and gear switch |
| `vco` | `circuits/vco.sp` | 59 | three-stage starved ring, varactors, 5-bit bank, ck and ckb buffers |
| `divider` | `circuits/divider.sp` | 112 | four 2/3 cells with range extension (8 to 31), TSPC first cell, synchronous restart |
| `period_comparator` | `circuits/period_comparator.sp` | 217 | halving flip-flops, gated windows, steered pump, differential integrator, StrongARM latch |
| `bias` | `circuits/bias.sp` | 30 | pump current from VDD over a filter-kind resistor, switched-capacitor comparator current, VDD/2 |
| `dcc` | `circuits/dcc.sp` | 116 | code-controlled edge adjuster, spine buffer, RC duty detector with latch, glitch-free gate |

`circuits/vesband.sp` wires the blocks as in the diagram. The duty corrector has one port beyond the plan's
list, `ref`, which clocks its duty latch, so that `duty_high` is latched on the rising edge of the reference.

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
make loop CORNER=tt FOUT=6.0e9
make bands CORNER=ff
make pfd CORNER=ss
make cp CORNER=tt
make divider CORNER=tt
```

`.ci/run` installs what it uses, builds, runs the test command and then `signoff run` on every configuration in
`signoff/`.
