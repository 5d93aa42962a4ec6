# Design failures

Each entry is a failure met while building the design, with its cause and the fix.

## Charge pump and loop filter

| failure | cause | fix |
|---|---|---|
| Up current flat only within 20 to 40% at 0.5 V | a plain PMOS mirror as the up source had 0.165 V of headroom at ss and 125 C | a regulated replica branch sets the source gate |
| 11% flatness at ss, code 0 | the amplifier drove the source gate directly and its output could not cover 10 to 200 uA | a diode carries the range and the amplifier adds only a correction current |
| 2.7% up-to-down mismatch at code 0 | slvt steering switches leaked at 125 C | lvt switches |
| Code 31 came out 4.64 times code 0 instead of 5 | the base leg's drain sat at another voltage than the code legs' | an always-on base switch, and switch fins in proportion to each leg |
| Up flatness 4.2% at ss cold and 0.2 V | a 16-fin regulator input pair squeezed its tail | 48 fins |
| +4.0% at 0.5 V and code 0 at ff, 125 C, 0.665 V | drain-induced leakage of a 20 nm up source put the regulator at its limit | 30 nm source |
| Pump current moved 6% between corners in gear | an 8-fin gear switch dropped 55 to 76 mV | 32 fins |
| Operating points failed with singular-matrix warnings at a device's thermal node (ss) | the DC solver stepped into the node without gmin stepping | `.option noopiter gminsteps=20` in the DC deck |

## Bias

| failure | cause | fix |
|---|---|---|
| "timestep too small" at the enable edge at ff | an 8-fin stack switch switched too sharply | 6 fins |
| 120 ns start-up at ss | the ripple filter loaded the amplifier output | the two sampling capacitors take turns (ripple at 500 MHz, half the size) and the filter is lighter, its second resistor twice the first |
| -1.5% on the comparator current at 125 C | pull-up leakage on the filtered gate | the pull-up moved to the amplifier side |
| the amplifier's balance point 8 mV off at ss | load current density did not follow the source's | tail raised to 5 fins |
| +1.5% on the comparator current | switch parasitics on the capacitor top plates | capacitors trimmed from 57.15 to 56.3 fF |

## Duty-cycle corrector

| failure | cause | fix |
|---|---|---|
| 40% input became 27.7% at code 64 and the code could not reach 50% | the ramp's resistor went straight to the clock, so its average followed the input duty | a series coupling capacitor, so the ladder alone sets the ramp's DC level |
| the complement read 1.2% off | a 2-fin complement inverter sagged into a 10 kOhm detector resistor | 50 and 100 kOhm detector resistors and a 6/4-fin complement inverter sized for equal rise and fall delay |
| 3.5 ns detector settling | the first stage's resistor charged the second capacitor | 50 kOhm into 10 fF, then 100 kOhm into 10 fF (about 2 ns) |
| no DC operating point for about half the codes (NaN, singular matrix at the bias diode's inner drain node) | gmin and source stepping fail with the BSIM-CMG models on the whole block | the benches start from zero with `uic`; `.nodeset` and `itl1` did not fix it reliably |
| a bench repeated steps mid-run | the script was edited while bash was running it | the run was stopped and repeated |

## Divider

| failure | cause | fix |
|---|---|---|
| held TSPC outputs sagged to about 0.6 V | they shared charge with the output stack's inner node | the clock device moved next to the output and next to every dynamic node |
| ratio 24 counted 16 | in the second cell a rising `div` joined the floating toggle node to a charged inner node of its stack while `n1` was low | the program bit placed next to the dynamic node |
| no operating point at ff and -40 C | floating dynamic nodes | the bench starts with `uic` and restart sets the state |
| "timestep too small" with an 8 ps step at 2.5 GHz and once with 3.3 ps at 6 GHz | steps too coarse for the TSPC edges | step capped at 2 ps |
| odd ratios miscount at 22 GHz at tt while 12 and 24 pass 27 GHz | the speed sweep on ratios 12 and 24 never used the first cell's swallow | ratio 23 added to the sweep |

## Period comparator

| failure | cause | fix |
|---|---|---|
| the summing nodes swung 100 mV and the result doubled | a 20 uA integrator tail was slew-limited | 100 uA tail and a 32-fin slvt input pair |
| 12.6 mV offset at a 90 degree lead that the swap cannot cancel | steering by true and inverted halved signals made intervals bounded by rising and by falling edges differ by one gate | each path is an nmos gated by one signal in series with a pmos gated by the other (5.5 mV) |
| 12 mV offset at ss | finite integrator gain moved the summing nodes by 16 mV between the two intervals of a pulse, and the pump's output conductance turned that into a 0.4 to 1% current difference | cross-coupled pmos load on the integrator (2 mV at 90 degrees, ss) |
| longer channels and self-biased cascodes did not raise the pump's output resistance | in the kit's models 40, 80 and 160 nm all gave about 2% per 40 mV, and the cascodes ran out of headroom behind the switches | dropped; the integrator holds the pump nodes instead |
| no DC operating point | the window latches are bistable | the bench starts with `uic` and a supply ramp |
| ff transients abort with "timestep too small" when the latch fires | not found | gear integration, a node shunt and a slower strobe in the bench; one ff case still aborts |
