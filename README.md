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
`loop` bench, which runs the whole transistor deck for 600 ns after presetting the band, the control voltage
and a 30 ps phase error.

RESULTS_TABLE

Rows that are not met, and parts of the specification that are not built yet, are listed in
`signoff/pending`, which CI prints.

## Blocks

| block | file | transistors | job |
|---|---|---|---|
| `pfd` | `circuits/pfd.sp` | PFD_COUNT | tristate TSPC phase-frequency detector with the `wide` lock-window flag |
| `cp` | `circuits/cp.sp` | 45 | current-steering pump, 10 to 50 uA in 32 steps, four times in the acquisition gear |
| `loop_filter` | `circuits/loop_filter.sp` | 8 | 10 kOhm, 21 pF and 0.87 pF, hold switch to VDD/2 and gear switch |
| `vco` | `circuits/vco.sp` | 59 | three-stage starved ring, varactors, 5-bit bank, ck and ckb buffers |
| `divider` | `circuits/divider.sp` | DIVIDER_COUNT | four 2/3 cells with range extension (8 to 31), TSPC first cell, synchronous restart |
| `period_comparator` | `circuits/period_comparator.sp` | COMPARATOR_COUNT | halving flip-flops, gated windows, steered pump, differential integrator, StrongARM latch |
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
