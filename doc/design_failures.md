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
| driven by the pfd, the charge per cycle was about twice the current times the error on the up side and a third on the dn side, and the zero-error charge drifted by 4 fC over 150 ns | the replica node stood 0.1 to 0.3 V from vctrl for hundreds of nanoseconds: the regulator's sense node carried 1 pF and its amplifier a few microamps, and the replica buffer's tail followed the code, a few microamps at code 0 into 1 pF | 40 fF on the sense node with the source-gate diode at half the pump current, so the gate node is the fast pole; a 50 uA buffer tail from ibias into 0.5 pF; the buffer input pair is sixteen 4-fin devices a side |
| the sink gates took over 10 ns to settle at code 0 after power-up | the copy carried a quarter of the code current into about 160 fF of sink gates | the copy carries half the code current into a 400-fin diode stack |
| up flatness 9.2% at ss, code 31 in gear, near 0.5 V | a 16-fin regulator load at 50 uA a side held the sense input's drain below its gate when vctrl was at 0.5 V | 64-fin load |
| the sense node took 25 ns to reach vctrl at code 0 | with 80 fF and a quarter-current diode the node slews on the sense branch's 1.25 uA | back to 40 fF and a half-current diode: 17 ns at tt, 22 ns at ss |
| driven by the pfd, the charge slope from 0 to +5 ps at code 0 came out 1.165 times the pump current at tt once the junctions were counted | each 40-fin steering gate edge pushes about 0.3 fC into vctrl, and how much of it stays depends on how far apart the up and dn edges fall; at coincidence the reset also comes 0.6 to 1.1 ps later | 0.6 fF from each opposite gate signal to vctrl takes the charge back, and an equal capacitor on the replica side keeps true and complement equally loaded: 1.086, 1.092 and 1.101 at tt, ss and ff |
| a mirrored second reset stack made the slope worse (1.178 against 1.154 on a short deck) | it added its own coincidence delay | dropped |
| half-size MOS dummies cancelled the gate charge but the cp bench's dc sweeps met "singular matrix" at their internal nodes at every corner | a device with drain tied to source leaves its internal nodes almost floating | capacitors in their place |
| the pfdcp deck stopped with "timestep too small" at ff and ss, at the same time whatever was added to the circuit | after a breakpoint ngspice steps 0.1, 0.2, 0.4 and 0.8 of the maximum step; at 0.8 ps a later source corner was reached a rounding error early, and at 1 ps an uncentred code edge did the same | every source corner centred on an odd multiple of 2.5 ps and a fallback step of 0.75 ps |

## Bias

| failure | cause | fix |
|---|---|---|
| "timestep too small" at the enable edge at ff | an 8-fin stack switch switched too sharply | 6 fins |
| 120 ns start-up at ss | the ripple filter loaded the amplifier output | the two sampling capacitors take turns (ripple at 500 MHz, half the size) and the filter is lighter, its second resistor twice the first |
| -1.5% on the comparator current at 125 C | pull-up leakage on the filtered gate | the pull-up moved to the amplifier side |
| the amplifier's balance point 8 mV off at ss | load current density did not follow the source's | tail raised to 5 fins |
| +1.5% on the comparator current | switch parasitics on the capacitor top plates | capacitors trimmed from 57.15 to 56.3 fF |
| pump current settled 32 ns after a 1 ns supply ramp at ss | the ramp leaves the dominant-pole capacitor's node at vdd, and the amplifier's 5 uA tail slews it down 0.32 V through 0.36 pF | 0.15 pF: 16 ns at ss; the pump-current loop's closed-loop bandwidth is 120 to 570 MHz over the corners with no peaking |
| the loop deck stops with "timestep too small" at `mid` at ff | not in this block: ngspice names the first unconverged node in netlist order, and at the final 4e-24 s step every node fails; with this block's lines reordered it names `half_foot`, with the corrector instanced first `xdcc.ck_b`. The bench's two-inverter reference driver alone, unloaded, stops the same way at ff and -40 C where its output overshoots vdd | none in the block, which powers up alone at every corner at the loop decks' 3.3 ps step; the driver passes with 0.15 fF on its nodes or with the gate-current model off |

## Duty-cycle corrector

| failure | cause | fix |
|---|---|---|
| 40% input became 27.7% at code 64 and the code could not reach 50% | the ramp's resistor went straight to the clock, so its average followed the input duty | a series coupling capacitor, so the ladder alone sets the ramp's DC level |
| the complement read 1.2% off | a 2-fin complement inverter sagged into a 10 kOhm detector resistor | 50 and 100 kOhm detector resistors and a 6/4-fin complement inverter sized for equal rise and fall delay |
| 3.5 ns detector settling | the first stage's resistor charged the second capacitor | 50 kOhm into 10 fF, then 100 kOhm into 10 fF (about 2 ns) |
| no DC operating point for about half the codes (NaN, singular matrix at the bias diode's inner drain node) | gmin and source stepping fail with the BSIM-CMG models on the whole block | the benches start from zero with `uic`; `.nodeset` and `itl1` did not fix it reliably |
| a bench repeated steps mid-run | the script was edited while bash was running it | the run was stopped and repeated |
| the duty latch flipped two codes apart going up and going down (63/64 against 61/62 at tt), and one seed read 0 for six cycles from below and 1 for six from above at equal detector averages | the hold latch's NAND gates loaded the vote nodes with a load that followed the held decision | vote inverters drive a NOR hold latch; the nominal circuit flips at 62/63 both ways |
| under mismatch the detector sat 0.63% high on average at ss, 1.74% at worst | the 6/4-fin complement inverter's threshold: the duties of the spine and its complement summed to 100.9 to 101.1% at ss | a 5-fin pull-down; the sums are 99.7 to 100.2% at every corner |
| the duty bench walked one to three codes past the flip | one cycle after a code step the detector still carries about a quarter of the step | every read two reference cycles after its code step |
| every seed drew the same offsets | ngspice 45 keeps the first `.option seed` of a deck, and the corner's header carries `seed=1` | the seed option goes before the header's include |
| the closed duty loop stepped every 4 reference cycles instead of 8 | with different low and high thresholds the adc_bridge passed ref through an unknown state and Icarus counted two rising edges | one threshold at vdd/2 |
| at ss with doubled wire loads the duty bench read 2.17%, seed 101 at 60% input flipping at codes 68 and 69 (51.25 and 52.17%) | every seed started at the open-loop start code, 51 at 60% input and 13 codes below the null at ss, with its detector averages 93 mV apart, and jumped to its window at 1.5 ns. The first read, at code 68, came while the averages still trailed by about 10 mV and gave 0 where the settled detector gives 1. The spine duty of that first hold was still rising too, so the step looked like 0.92% against about 0.5% | each seed starts at the code nearest the nominal 50% point, with the ramp and both averages interpolated there between the two open-loop codes. Seed 101 then flips at 65 and 66 (50.11 and 50.65%), and with this fix alone the row reads 1.35% at ss with doubled loads (schematic, `X=2 CORNER=ss bash benches/duty.sh`) |
| a 6-fin and a 5-fin complement inverter moved the flip by 0.5% of duty in one seed of ten (seed 23 at 50% input flipped between 50.74 and 51.35%, and between 50.31 and 50.74% with the inverter's offsets set to zero) | each of the two devices puts its whole threshold draw into the complement's threshold | six and five 1-fin instances, placed so that every other device keeps its draw. Seed 23 then flips between 50.27 and 50.76%, and with both fixes the row reads 1.08% at ss with doubled loads and 0.90% at tt (schematic, `benches/duty.sh` at each corner) |
| 2-fin latch inputs with a 16-fin tail moved one flip of thirty at ss with doubled loads | each instance carries one threshold draw whatever its fins, so the input pair's offset stays where its instance count puts it | dropped |
| at ss with doubled wire loads one spine pulse of 55 ps (33% of a period, 0.52 V high) came through just after enable rose | the enable flip-flop's slave drove the gate's 30 fins of input through stacks of 1-fin devices and had reached only 0.38 V when clock_p rose again | 3-fin slave stacks and 2-fin master stacks. Enable_sync now reaches the supply within the low phase, and `dcc_tt` counts no runt at ss with doubled loads |

## Divider

| failure | cause | fix |
|---|---|---|
| held TSPC outputs sagged to about 0.6 V | they shared charge with the output stack's inner node | the clock device moved next to the output and next to every dynamic node |
| ratio 24 counted 16 | in the second cell a rising `div` joined the floating toggle node to a charged inner node of its stack while `n1` was low | the program bit placed next to the dynamic node |
| no operating point at ff and -40 C | floating dynamic nodes | the bench starts with `uic` and restart sets the state |
| "timestep too small" with an 8 ps step at 2.5 GHz and once with 3.3 ps at 6 GHz | steps too coarse for the TSPC edges | step capped at 2 ps |
| odd ratios miscount at 22 GHz at tt while 12 and 24 pass 27 GHz | the speed sweep on ratios 12 and 24 never used the first cell's swallow | ratio 23 added to the sweep |
| ratio 23 counted 24 above 13.0 GHz at ss once the inter-cell nets carried their wire loads | a swallow must end within one input period, and the fall of `div` came through the second cell's 1-fin lvt modulus flip-flop (33 ps at ss), the `div` inverter with the outside load and a 2-fin three-high pull-up of `s0` | the modulus flip-flop on the fast tail, a separate `div_local` inverter for the swallow gates, 4-fin `div_local` and restart devices in that pull-up; 23 counts to 20.0 GHz at ss with no fin added on `ck` |
| the bench read 12 GHz at ss while the divider counted to 13.0 GHz | the sweep stepped 12, 14, 16 GHz | 12.8 GHz added to the sweep |
| "timestep too small" at ff in 6 and 12 GHz runs once the modulus flip-flop was faster, reported at `ck_mid` | the bench's bare load inverter on `divb` switched far faster than the step | 2 fF on each load output; 0.15 fF on `ck_mid` or `chgtol=1e-16` cleared only some of the runs |
| a trial preset that started the third cell's toggle `qb2` high counted its first edge after 27 clock edges, not 11, at ratio 18 and tt | `qb2` is the last cell's clock, so the preset parked that cell in its evaluating phase, and its driven outputs fought their restart devices (`mb3` sat at 0.47 V) | the third cell is held through the first fall of `q1` after the release instead, so every clock stays where restart parks it |
| the second cell's hold released at the restart's release, so preset 1 gave 7 clock edges, not 9 | the hold detector's restart device sat next to its output, and the inner node, charged to VDD, lifted `qb0_fell` to 0.28 V when restart fell, which discharged `cell1_hold` | the restart device moved to the supply side and the clock device next to the output, as in the cells |

## Period comparator

| failure | cause | fix |
|---|---|---|
| the summing nodes swung 100 mV and the result doubled | a 20 uA integrator tail was slew-limited | 100 uA tail and a 32-fin slvt input pair |
| 12.6 mV offset at a 90 degree lead that the swap cannot cancel | steering by true and inverted halved signals made intervals bounded by rising and by falling edges differ by one gate | each path is an nmos gated by one signal in series with a pmos gated by the other (5.5 mV) |
| 12 mV offset at ss | finite integrator gain moved the summing nodes by 16 mV between the two intervals of a pulse, and the pump's output conductance turned that into a 0.4 to 1% current difference | cross-coupled pmos load on the integrator (2 mV at 90 degrees, ss) |
| longer channels and self-biased cascodes did not raise the pump's output resistance | in the kit's models 40, 80 and 160 nm all gave about 2% per 40 mV, and the cascodes ran out of headroom behind the switches | dropped; the integrator holds the pump nodes instead |
| no DC operating point | the window latches are bistable | the bench starts with `uic` and a supply ramp |
| ff transients abort with "timestep too small" when the latch fires | the default charge tolerance (1e-14 C) is about a hundred times the charge on the comparator's 0.15 fF nodes, so the step control steps across their edges; a window's precharge node fell 0.46 V in one 0.95 ps step and the latch output overshot vdd | `chgtol=1e-17` in the bench's decks and 100 Ohm source resistors on the ideal clock sources; reltol, abstol, gmin, gear and KLU made no difference |
| the first comparison of a run integrated before any divider edge | with the divider held still through reset, the second window kept its power-up halved state | the bench runs the divider through reset; the logic holds it in restart through the bias start, which reset's hold on the halved outputs covers (first-trial row below) |
| 14, 17 and 14 of 40 mismatch decisions wrong at tt, ss and ff (first attempt) | the single-instance source, sink and integrator devices: their current mismatch charges the summing nodes in common mode, which nothing removes, and the moving nodes change both currents through their output conductance in a way the swap does not cancel; repeated integrator instances alone still left 5 of 12 wrong at ff | open, see the second attempt |
| at ss, 0.665 V and -40 C the nominal circuit reads 0.99 as slower at 90 degrees (bias 31.5 ps) | the integrator's tail sits at 58 mV and the summing nodes at 0.30 V, which the sink's slvt pmos switches pass weakly, so the sink's current falls while it is steered into a summing node; any source and sink imbalance gives an error that grows with the lead | open, see the second attempt |
| a loop holding the integrator outputs' average during the runs (second attempt, scratch) | the output pair left its linear range within one interval (300 mV of differential swing at tt), and the outputs' average moved 10 mV with the swing at ff | the sink is set during reset and held through both runs |
| any loop that moves the sink during a run | the sink then differs between the early and late interval of each cycle, an error of the same sign in both runs that the swap cannot cancel (1% costs 3 mV a cycle against 5 mV of signal) | calibrate in reset, hold on a capacitor |
| an AC-coupled sink-setting amplifier of gain 100 cut the sink by 35% | 0.7 mV of switch charge at the end of reset moved its output 30 mV | dropped for an nmos pair with mirrors |
| pmos calibration pairs with vref on their gates starved | 0.05 to 0.1 V of headroom for their tails | an nmos pair with mirrors |
| one seed's sink was capped below the source, the idle node rose to 0.54 to 0.67 V and the source went into triode | stacked offsets of single-instance loop devices (sink diode +34 mV, pmos mirror pair 34 mV apart) | repeated instances in the loop's tail, mirrors and diode, and a 40 nm 8-fin pmos diode for drain headroom |
| the held sink gates came 12 mV short at the end of the first reset at ss | a 2-fin lvt hold switch | 4-fin slvt |
| 2, 1 and 1 of 40 wrong at tt, ss and ff (second attempt), then 1, 0 and 0 (third) | mirrors of repeated 160 nm instances, an integrator of repeated instances and the sink calibrated in reset left the latch pair's own offset: the one wrong seed's pair differs by -9.4 mV in mean threshold, 2.5 sigma of 32 instances a side | a fourth attempt with 64 instances a side |
| 2, 1 and 0 of 40 wrong with 64 latch input instances a side (fourth attempt) | one seed at tt read +18.8 mV at the latch as slower and another +6.9 mV, so the remaining errors come from the latch beyond its input pair (its cross-coupled devices of 8 instances, or a systematic offset near -3.5 mV at tt) and from seeds whose integrator leaves only a few millivolts of signal | reverted to the third attempt (1, 0 and 0); open |
| 1 of 40 wrong at tt at a 75 degree lead (seed 1209 read +15.0 mV as slower), a margin of 2.5 sigma | the integrator's input offset holds the two summing nodes apart, and the source and sink, whose currents move about 2% per 40 mV of drain voltage, then give the side that the source feeds in the longer interval a different current from the other; the swap exchanges the windows and the pump paths but not the amplifier (table below) | the amplifier's inputs and outputs are exchanged for the first run alone, with reset and the second run in the other state, so the offset's error changes sign between the runs: sigma at 0.99 fell from 7.1 to 3.5 mV |
| with the amplifier exchanged, seed 1203 still read +10.1 mV at 0.99 (wrong) and -76 mV at 1.01, and the nominal circuit at ss, 0.665 V and -40 C read -36 mV at a ratio of 1.00 | seed 1203's source ran well above its nominal current (mismatch on the feed, diode and source devices alone reproduced the seed), and the sink's calibration pair then sat 67 mV from balance, so source and sink matched at the idle node's level and not at the summing nodes'; cold, the sink's 4-fin slvt pmos switches passed the 0.30 V summing nodes so weakly that the sink's drain fell to 0.10 V while steered against 0.19 and 0.29 V on the idle paths, and its current then followed every path's drop | 10 kOhm in the supply of the source's diode and of the source, two-fin sink and diode instances, and 12-fin steering switches (next rows) |
| 12-fin pmos in the sink's steering and idle paths alone moved the nominal result at tt by +13 mV at a ratio of 1.00 (lead-independent) | each path releases its switches' channel and overlap charge at its edges, and the source's paths had balanced the sink's only while every switch had the same size | every one of the sixteen steering switches at 12 fins: +0.9 mV at tt and -2.6 mV cold, against -3.5 mV and -36 mV before |
| single-fin integrator inputs, to lift the summing nodes for the sink's pmos, made the cold result worse (-62 mV at a ratio of 1.00) | the nodes rose only 10 mV, the sink stayed in triode, and the summing nodes moved further with the output | dropped |
| 5 kOhm of degeneration left seed 1203 at -49 mV for 0.99 cold | a third of the source's offset remained | 10 kOhm, which leaves the source 0.1 V of its drain's room |
| the margin at ff stays at 3.5 sigma after the changes above (bench run at ff, seeds 1201 to 1220 at 75 degrees: 35.4 mV with a sigma of 9.5 mV at 0.99, -27.2 mV with 7.7 mV at 1.01; 0 of 40 wrong) | the spread there is mostly gain: half the difference of a seed's two results has a mean of 31.3 mV and a sigma of 7.7 mV, against a sigma of 3.8 mV for half their sum, so the pump current still varies by a quarter from seed to seed at ff and -40 C; the reference diode it is mirrored from is a single device, and the feed mirror's six instances are not degenerated | a reference diode of six single-fin 160 nm instances matching the feed's, and a 1:10 tail of twenty three-fin 160 nm instances (fifth attempt, below) |
| on twenty seeds that the bench does not use (2201 to 2220, circuit of commit e326eef at 75 degrees, schematic) the margin at ff is 2.51 sigma (37.63 mV with a sigma of 14.98 at 0.99, -27.31 with 10.40 at 1.01), against 4.43 at tt, 5.18 at ss and 4.94 cold at ss, with no wrong decision | the same gain spread as on the bench's seeds at ff | the fifth attempt's repeated reference diode and tail (below); those seeds were not rerun on it |
| 1 of 40 mismatch decisions wrong at ss, 0.665 V and -40 C after the changes above (bench run at ss, its cold set, seeds 1201 to 1220 at 75 degrees): seed 1218 read +14.2 mV at 0.99 as slower | the latch input has the right sign with a mean of 15.1 mV and a sigma of 2.2 mV there, so the latch's own offset at -40 C exceeds 14 mV for that seed | 16 single-fin instances a device in the latch's cross-coupled pairs, with 4-fin precharge (fifth attempt, below) |
| at the ff, 0.665 V, 125 C crossing (`make crossings`, schematic) 3 of 40 mismatch decisions are wrong and the nominal bias is 21 ps; at ss, 0.665 V, 125 C with the low passives the bias is 13.3 ps | seeds 1209, 1215 and 1216 read +48.5 mV at 1.01 and -38.2 and -206.9 mV at 0.99; the circuit before these changes, run at the same crossing on those seeds, also got each of them wrong (+124.1, -511.6 and -226.1 mV) and read +5.6 mV at a ratio of 1.00 against +13.4 mV now, so the hot offset grew with the wider switches while the broken seeds came before them | open |
| on the final circuit (commit e35b9f4) the ff, 0.665 V, 125 C crossing still gets 2 of 40 mismatch decisions wrong, with a latch-input sigma of 131 mV at 0.99 against about 3 mV at the other crossings (`make crossings`, schematic) | drawing mismatch on one group at a time (`make comparator-groups` at that crossing, seeds 1209, 1215 and 1216) puts all of it in the window chains: a window's halved output rose 1.35 ns into a clock-high phase, because its precharge node floats high through that phase and its pull-down stack leaks it away at 125 C, faster on seeds with a low threshold there | a weak keeper on each precharge node, gated by the halved output (one single-fin 40 nm rvt pmos from vdd to the precharge node in each window): the three seeds then read 47.6 and -11.0 mV with the group's sigma at 0.06 and 0.10 mV. Not merged, see the next row |
| with the keeper, every device after it in the netlist draws a different offset for the same seed, and on those draws the ss set run cold gets seed 1220 wrong (+8.78 mV at 0.99 read as slower) and the ff margin is 3.67 sigma (bench runs at tt, ss and ff with the keeper, schematic: 0, 0 and 0 of 40 wrong warm, margins 6.07, 7.47 and 3.67, bias 1.59, 8.71 and 5.50 ps; cold 1 of 40, margin 4.60, bias 6.94 ps) | the keeper is not the cause: with its own draw left out, so that every other device keeps its offset, ss reads 0 of 40 wrong warm and cold with margins 6.88 and 7.16 and the cold bias falls from 7.58 to 6.94 ps. Twenty seeds at 0.99 cold leave 13.4 mV of mean latch input against the latch's own offset, so a new draw of twenty can lose a decision | open: the keeper waits for a larger cold signal at 0.99 or a smaller latch offset, so that both rows hold on any draw |
| the nominal bias at ff, 0.665 V, 125 C is 27.8 ps (8.82 mV at a 50 degree lead, 18.02 mV at 85, ratio 1.00) and at ss, 0.665 V, 125 C with the low passives 17.6 ps | leakage: the same crossing at 25 C reads 1.07 and 3.98 mV. Cooling one group at a time by 100 K (the model's per-device temperature offset) reads 3.92 and 5.90 mV with the integrator cooled (its loads alone 4.91 and 13.33, its input pair alone 7.58 and 11.78), 6.41 and 16.04 with the steering switches cooled, 7.04 and 15.91 with the calibration cooled, and no change for the windows, pump exchange, source and sink or latch. Lvt in place of slvt in the output exchange and clear switches changed nothing. The integrator's gain falls at 125 C, so its summing nodes follow the output swing, which grows with the lead | open |
| the bench's CPU, with the cold set at ss, was to come down by about a third through a first attempt at chgtol 1e-16 | that setting took 28% fewer steps on seed 1203 at tt and matched a 2 ps run within 0.2 mV, but stopped with "timestep too small" in 7 of 25 decks at tt, about 40% of those at ss and every nominal deck at ff, so the retries cost what it saved; 3e-16, a 100 ps maximum step and reltol 2e-3 stopped on the first deck tried, 1 kOhm in place of 100 Ohm before the clock drivers did not help, and KLU ran no faster | dropped; the bench keeps 50 ps and 1e-17 first |
| with the repeated reference diode and tail and the larger cross-coupled pairs (fifth attempt), the ss margin moved from 6.90 to 6.89 sigma | at 1.01 the sigma rose from 1.91 to 1.95 mV against a mean of -13.44 mV, well inside the spread of a twenty-seed estimate (bench runs at tt, ss and ff, schematic, seeds 1201 to 1220 at 75 degrees, commit fba0111) | kept: 0 of 40 wrong and no nominal deck wrong at each corner, and 0 of 40 wrong cold at ss (seed 1218 reads +12.7 mV at 0.99, now faster). The margin went from 5.32 to 6.28 sigma at tt (23.01 mV with a sigma of 2.08 at 0.99, -22.08 mV with 3.51 at 1.01) and from 3.55 to 4.61 at ff (32.80 with 4.12, -27.16 with 5.89), the cold margin from 5.94 to 7.36 (15.04 with 1.64, -20.69 with 2.81), and the bias to 0.86, 6.82 and 4.13 ps (6.47 ps cold, from 5.86). At ff the sigma of half the difference of a seed's two results fell from 7.7 to 3.4 mV, so the pump current now varies by about a ninth seed to seed |
| the preset table puts the band search's largest lead at 84.6 degrees, not 75, and the margin at ff falls with the lead | by hand on the circuit before the fifth attempt (commit e326eef, schematic) at 50 and 85 degrees: 0 of 40 wrong at tt, ss and ff, margins of 5.50, 6.99 and 3.09 sigma (ff: 37.88 mV with a sigma of 12.27 at 0.99, -26.58 with 6.83 at 1.01), bias 1.78, 8.17 and 5.96 ps, and cold at ss 1 of 40 wrong (seed 1218) with a margin of 5.75 | the bench runs its seeds at 85 degrees and its nominal cases at 50 and 85 |
| the band search's first trial after the bias start read a period ratio of 1.01 as faster on 4 of 20 seeds at ss, 0.665 V and -40 C (seeds 1206, 1211, 1215 and 1220 at +2.8 to +13.0 mV), and the nominal case read -4.2 mV against -20.0 mV with the divider running through a short reset (`first_trial` by hand on commit a613767, schematic, from a supply step, 4 of 44 decisions wrong) | the logic holds the divider low through the 38-cycle bias start, so the divider's window gets no clock edge and its halved output keeps the level that power-up left: 0.31 V after a supply step, 0.15 V after a 20 ns ramp, rising about 3 mV a microsecond. The steering switches it drives then split the source and sink currents off the idle paths, the sink's calibration settles for that split (held gate 0.389 V against 0.347 V), and the divider's first edge clears the output only 1.3 ns before the reset ends, leaving the held gate 22 mV high. The comparator bench clocks its divider through the reset and missed it. The nominal 1.01 deck read -10.6 mV after a 0.5 ns ramp and -21.3 mV after a 20 ns ramp and a 2 us hold. The weak keeper on each precharge node that waits for the hot crossing left it at -6.65 mV, since it does not drive the halved output | a one-fin nmos on each halved output, gated by reset, last in the netlist so that every other device keeps its draw (commit 08fb81f): 0 of 44 wrong, nominal 15.6 and -19.4 mV at 50 degrees, seeds 15.50 mV with a sigma of 1.57 at 0.99 and -19.28 with 2.98 at 1.01, 6.47 sigma (`first_trial` at ss by hand). The same first trial by hand reads 0 of 44 wrong at every other cold crossing (README, Crossings), and at ff, 0.665 V and 125 C gets seeds 1209, 1215 and 1216 wrong, the seeds of the hot window fault above. The comparator bench at that crossing reads 2 of 40 wrong and 27.91 ps of bias against 27.76 before |

### Mismatch by device group

`make comparator-groups` runs the bench's seeds with mismatch drawn on one group of devices at a time, the other devices keeping their draws multiplied by zero so that a group's devices draw what they draw in the whole run. The table is from the schematic at tt before the changes above, seeds 1201 to 1220 at a 75 degree lead (the second run 15 degrees later at 0.99 and earlier at 1.01), against the bench's own run of the same circuit with mismatch on every device. The share is the group's variance over the whole run's.

| group | devices | 0.99: mean, sigma (mV) | 1.01: mean, sigma (mV) | share at 0.99 | share at 1.01 |
|---|---|---|---|---|---|
| windows | both window chains, input exchange, control inverters | 20.83, 0.06 | -26.37, 0.04 | 0.0% | 0.0% |
| steering | source, sink and idle switches, pump exchange | 20.76, 0.58 | -26.65, 0.81 | 0.7% | 0.5% |
| source and sink | reference diode, feed, source mirror, sink | 20.95, 2.27 | -28.74, 8.76 | 10% | 58% |
| integrator | input pair, loads, cross-coupled pair, tail, clear switches | 21.41, 5.48 | -26.01, 4.77 | 60% | 17% |
| calibration | sink calibration pair, tail, mirrors, diode, hold switch | 20.78, 0.61 | -26.41, 0.85 | 0.7% | 0.5% |
| latch | input pair, cross-coupled pairs, reset switches, precharge, output | 20.79, 0.04 | -26.40, 0.06 | 0.0% | 0.0% |
| every device | | 21.29, 7.06 | -28.98, 11.51 | | |

The integrator's share is the part that does not scale with the signal: its input offset acts through the pumps' output conductance for the length of each interval, and the swap does not exchange the amplifier. The source and sink share at 1.01 is almost all seed 1203, a gain error from the source mirror. The latch's own offset does not show in the latch input, and no group alone made a wrong decision.

## Oscillator

| failure | cause | fix |
|---|---|---|
| with junction areas code 0 at VDD/2 fell to 4.67 GHz at tt and 3.43 GHz at ss | each bank unit's own source and drain sat on the node that floats when its switch opens, so an open unit kept about a third of its capacitance | MOS units with their diffusion on ground and their gate behind an slvt transmission gate |
| the first pass-gate bank reached only 4.69 GHz at ss for code 0 | the fixed load and the switches' ring-side junctions together outweighed the drive | the fixed load removed, the ring's drive raised from 180 to 220 fins |
| the varactor bridged only 1.32 to 1.46 bank units over the 133 mV below VDD/2 | it was sized against the old, lighter ring | 2120 varactor fins against 182-fin units (ratio 11.65), 1.62 to 1.74 units at ss |
| an open unit's gate drifted for about 2 ns after each band change | the gate floated behind the open pass gate | a 1-fin lvt clamp grounds the gate of every open unit |
| about half the decks with the new bank stopped on "singular matrix" warnings, in the operating point and in the transient, at the starving foot node or a unit's internal drain node, moving with device order and names; KLU did not cure it at ss | those nodes have no conductance to ground in some states of the bank | every bench deck carries `.option rshunt=1e12`, 1 TOhm from every node to ground |
| the oscillator's short decks in the loop benches stopped on "singular matrix" at a bank unit's internal node at tt even with the 1 TOhm shunt, in gmin stepping | the units' 1 mOhm internal resistances, most likely; which deck fails moves with the code and corner | spice_op tries source stepping first, then gmin stepping, the Newton pass and KLU; source stepping alone solved each of 46 such decks |
| averaged over 6 to 12 ns after the ring's start, the foot gates seemed to draw 43 to 117 nA and the head gates up to 79 nA, which would have left room for a starving filter resistor of a few kOhm only | the gates' charge was still moving while the ring's bias settled. Over 60 to 150 ns the steady gate current is 7.3, 1.3 and 13.6 nA on the foot gates and 0.5, 6.3 and 11.5 nA on the head gates at tt, ss and ff, against under 2 nA on a stopped ring (schematic, runs by hand while the filter was drawn, before commit 7c6c090) | the filters are sized on the steady current, read over whole cycles from 60 ns on |
| a first starving filter of 60 kOhm and 1.5 pF on the foot gates and 30 kOhm and 1.5 pF on the head gates gave 2.00 ps at tt, but with the bypass closed the ring started 80 ns after the supply ramp and came within 0.1% of its final frequency only at 170 ns, against 30 ns without the filter (model estimate and schematic start with an ideal 10 uA, runs by hand before commit 7c6c090) | the bypass takes out the resistor but not the capacitor, and the 10 uA diode charges the added 1.5 pF along with the gates | 0.6 to 0.7 pF on the foot gates |
| with 100 kOhm and 0.6 pF on the foot gates and 50 kOhm and 0.6 pF on the head gates the ring ran 0.068% faster at ff once the bypass opened (0.020% at tt, -0.005% at ss), and the estimate rose to 2.19 ps at tt (schematic and model estimate, runs by hand before commit 7c6c090) | the foot gates' 13.6 nA through 80 kOhm at ff, where the ring moves by about 0.05% a millivolt on those gates. The head filter's corner at 2.8 MHz let through the noise that reaches the heads from the ring's input by the pmos mirror | 70 kOhm and 0.7 pF on the foot gates, and 1.2 pF on the head gates, which the 20 uA mirror charges about as fast as the 10 uA diode charges the foot side. With 1.2 pF and 100 kOhm the estimate was 2.08 ps at tt (model estimate by hand before commit 7c6c090) |
| with the bypass closed the ring's bias still settles slower than before the filters: from a supply ramp with an ideal 10 uA the ring comes within 0.1% of its final frequency after about 115 ns at tt and 145 ns at ss, against 30 ns without them (schematic, runs by hand on commit 7c6c090) | the diode's 10 uA charges the 0.7 pF with the foot gates, and only then does the mirror's 20 uA charge the 1.2 pF on the head side | open: the ring settles within the sequencer's 152 ns bias start and has the 100 ns hold wait before the first comparison. Smaller capacitors cost jitter (0.6 pF on both sides settled in 90 ns at tt and gave 2.19 ps, by hand before commit 7c6c090) |

## Closed loop

| failure | cause | fix |
|---|---|---|
| the whole deck found no operating point (singular matrix at the internal drain nodes of the ring's MOS capacitors, then "timestep too small" at the bias block's VDD/2 node) | floating dynamic and bank nodes and the bias block's high-impedance stack; gmin, source and transient stepping all fail with every block present | the deck powers up from zero (`uic`) with the ring kicked and the control voltage preset, and the divider is held in restart for 25 ns while the biases settle |
| the oscillator ran 2% slow for tens of nanoseconds after a power-up start | 10 uA charges the ring's large starving gates slowly | the band and control voltage are measured on the oscillator alone, from its operating point, and the loop deck waits 25 ns before the restart |
| the control voltage fell from 0.339 to about 0.32 V before the first reference edge | the pump's nodes start from zero and disturb the filter at power-up | the supply ramps with the detector disabled, and the pump settles in the 30 ns before the divider's release; in the settling run at tt the control voltage then stays within 1 mV of its preset |
| at ff the loop deck stops 11 ns into the power-up with "timestep too small" at the bias block's VDD/2 node | not at that node, which ngspice names only because it comes first in the netlist; the cause is in the row below | see the row below |
| at ff the whole deck stopped 6 to 28 ns into the power-up with "timestep too small", always named at `xbias.mid` | nodes with almost no capacitance in two places, stopping at ref or ck edges: the duty latch's tail, source and vote nodes (wire loads only, since no instance carries junction geometry) regenerated in under a picosecond and were kicked up to 80 mV past vdd, and `ckb`, held between its driver and the keeper with no gate load, once ran to 14 V and on to 26 V in a run that did reach its end with the gate-current model off. With the latch unclocked and `ckb` loaded, the deck ran to its end | 1 fF of diffusion on each of the duty latch's five shared nodes and 1 fF of route on `ckb`; 37 ns at ff with no solver message, also with doubled wire loads, `abstol=1e-10` and the reference moved by 1.3 ps, and at tt |
| the ring's load on the control node read negative at ff | the ring injects about 1 mA onto the control node at three times its frequency, and 1 ns averages that were not whole periods left tens of microamps against a 5 uA signal | the averages span whole oscillator periods and the ramp is 50 mV in 2 ns (`vmeas capacitance`) |
| the oscillator benches' runs stopped with "timestep too small" at tt once their unloaded inverter outputs lost the 2 fF loads | a bare output is far faster than the step | the 2 fF loads restored |
| with the divider's and corrector's real gate fins on ck, the bands deck stopped on a singular matrix at a thermal node at tt and ff | not found; at ss the figures moved by under 0.1% | the benches keep their 4- and 8-fin loads, listed in `signoff/pending` |
| the whole deck's ring ran 0.5% below the frequency that the ring bench measured at the same control voltage | the bench fed the ring an ideal 10 uA, and the bias block delivers 9.42 uA into the ring's input device at tt | the loop benches measure the bias block's ring current at the corner and feed the ring bench with it |
| the whole deck's filter fell 3.5 mV below its preset before the release | the ring's varactors take their charge from the control node as the ring starts | a first short run measures the fall and the next runs preset the filter higher by as much |
| with the release at 31 ns the whole loop swung to 347 ps and had not settled by 400 ns | the ring and its varactors' charge on the control node were still settling, through the filter's own pole, for about 60 ns after a cold power-up | both loop runs release the divider at 61 ns |
| the correction check of the ten locked cycles counted 1 to 3 wrong signs at tt and ss | the filter's charge drifted by about -0.45 fC a cycle with the detector still idle, as much as a 20 ps error's pump charge | the drift over the cycle before the detector's enable is taken off every cycle's change |
| the first compared edge of the locked run landed 46 ps from its aim | the short run that placed the reference had the old preset, and the ring's phase at the release moved with it | a second short run with the compensated preset places the reference |
| at ff the locked run's second short run stops with "timestep too small" at 61.05 ns, on the divider's release | not found; the same deck with a 2 or 2.5 ps step or `abstol=1e-10` stopped at 6 to 35 ns | open, listed in `signoff/pending` |
| the whole transistor loop at tt had not settled after 400 ns (188 ppm and 37 ps of wander over the last 50 cycles) | after the release the whole deck runs about 0.07% slow for some tens of nanoseconds, and the loop corrects a frequency offset through the zero of R and C1 (about 180 ns) | open; a 760 ns run locks (0.25 ppm, 0.08 ps over the last 50 cycles) with a static 26.7 ps |
| the search trial's control voltage stood 7.35 mV from VDD/2 at ss in the first run of the trial | the trial started 42 ns after power-up, while the varactors' charge kick was still settling through the filter | the trial starts after the logic's 38 cycles of bias start and hold: 1.25 to 1.40 mV |

## Phase detector

| failure | cause | fix |
|---|---|---|
| a window of about 37 ps at ff and 73 ps at ss | an rvt inverter chain alone spreads too far between corners | the delay is mostly resistor into gate capacitance, which spreads about 1.3 times between ss and ff |
| +21 ps of window at tt with doubled wire loads | two 60 kOhm resistors drove 2-fin gates | 12-fin gates with smaller resistors, about +5 ps |
| about 15 ps of window lost | sampling NAND(ref, div) put the decision through two series pmos | sample AND(ref, div), whose rising edge goes through one nmos |
| `wide` rose at zero error with mismatch at ss and 125 C | leakage through a 4-fin lvt clocked pull-up discharged the sampler's inner node | a 1-fin rvt device there |
| the window pushed past 80 ps | a keeper pmos on that node let late data undo the sample | keeper removed |
| upb led up by 4.8 ps | 2-fin lvt pass gates | 1-fin rvt pass gates and 3-fin output inverters, under 2 ps |
| no operating point | dynamic nodes float at DC | the bench starts from zero with `uic` and leaves out the first cycle |
| "timestep too small" at ff and -40 C | traced, with the gate-current model switched off in a private copy of the model file for diagnosis only, to the kit's gate-current model | the bench reruns such a deck at a finer step |
| the transistor loop at tt rings slowly within about 110 ps (1 ps at 146 ns, -94 ps at 242 ns, +112 ps at 386 ns) where the phase-domain check settles within 150 ns; at ss it swings to -684 ps | weak drive of the pump's 40-fin steering gates by the detector, and the pump's replica node and current regulator settling over hundreds of nanoseconds | tapered output buffers on the detector and a pump whose internal loops settle in nanoseconds (rows below and in the pump's table); the settling run then settles to 0.8 ps of wander at tt |
| upb fell only to 0.11 V inside the 37 ps zero-error pulse, and up and dn reached the pump unequally | a 1-fin rvt pass gate and a 3-fin inverter drove the pump's 40-fin steering gates | per output a 2-fin inverter and an always-on 2-fin transmission gate, then two equal inverters of 5 and 15 fins on each side, with weak cross-coupled pairs on the last two nodes: under 1 ps between true and complement, 0.1 ps between up and dn, full swing inside the 49 ps pulse at tt |
| the pfd and pump deck stops with "timestep too small" at any maximum step of 3 ps or more | the wide sampler's precharged node floats high while the window clock is high, and the clock edge lifts it 47 mV above vdd, so its precharge pmos's drain-source voltage changes sign under the kit's gate-current model; without the sampler the deck runs at 5 ps | the sampler is a flip-flop of six static nand gates with no floating node, and the deck runs to its end at 5 ps; the step is now set by the accuracy of the charge (below) |
| a sampler of two transmission-gate latches, master and slave, still stopped the deck at a 5 ps step (tt, 212 ns, an error of -60 ps at the window's edge) | most likely its feedback transmission gate, whose drain-source voltage changed sign as the latch resolved a sample taken on the data edge | six static nand gates, no pass gates |
| the window fell by 5 to 10 ps with the static sampler (55, 65, 50 ps at tt, ss, ff) | its data passes two gates before the window edge, against one in the tspc stage | 21 kOhm in place of 19 kOhm in the window delay: 60, 70, 55 ps |
| at a 2 ps maximum step the slope between adjacent errors scattered by 7%, 13% with the static sampler | the single-cycle charges move by up to 0.014 fC at 2 ps and 0.06 fC at 5 ps, against 0.05 fC for a 5 ps error step at code 0 | 1 ps (0.8 ps at ff, where 1 ps still stops short): at 1.25 ps tt and ss agree with 1 ps within 2%, but the largest slope at ff reads 1.23 against 1.12; open: about 550 CPU-seconds at tt and ss and 900 at ff, against 240 |

## Control logic

| failure | cause | fix |
|---|---|---|
| the search read the comparator's decision as the strobe fell | `faster` was sampled at the edge where the strobe fell, and the latch output precharges low with the strobe, a hold race through the analog side | the strobe stays high for three cycles and `faster` is sampled one edge before it falls |
| a new ratio reached the divider three cycles before the loop opened, with the spine still running | `n` followed the register at once | `n` changes only while the loop is open |
| an APB write in the cycle the internal reset released was acknowledged and lost | `pready` was combinational while the registers were still in reset | `pready` comes from a flip-flop, low in that cycle, and writes are taken only with it |
| Icarus refused a conditional between two enumeration values | the language asks for an explicit cast there | an if-else |
| runs of five cycles missed the second halved divider pulse in the first trials | a run must pass two pulses of the halved divider output, four divider periods, and the first trials meet period ratios up to 2.5 at ss | runs of 11, 8, 6, 5 and 5 cycles for the five trials, 105 cycles for the search |
| the OpenROAD flow stopped in clock-tree synthesis with "max buffer count reached" after 258 hold buffers | 50 ps of clock uncertainty on hold with a 20 ps hold margin asked for more buffers than the repair may add, and one bus path stayed 3 ps short | 20 ps of uncertainty and a 5 ps hold margin: no hold repair was needed and the routed hold slack at the fast corner is 8.8 ps |
| a fast part whose band was searched at -40 C lost lock as it warmed towards 125 C, at every grid frequency (schematic ring with the ff corner's process, supply and passives, by hand) | the band is held from the search until the next one, and within a band only the control voltage follows temperature | no circuit change, since no requirement names a temperature change after the search. The register map's Sequence section states it, and the lock detector or a CTRL.relock write starts a new search |

## Model

| failure | cause | fix |
|---|---|---|
| the pump and hold decks of the model bench stopped at the bias block's reference node at ff under gmin stepping | the node had no path to ground in the stepping's first states | the shared 1 TOhm shunt on every bench node |
| a pump deck with the detector's first edge at 14 ns stopped on a too-small step at tt and ss | the edge met the bias block's start-up | the first edge moved to 26 ns |
| at loop close the divider's first edge comes 7 oscillator cycles, about 1.2 ns, after the reference edge that releases it, and the detector enabled at that edge sees the divider first: a 2.7 to 2.8 ns down pulse in gear and a 150 mV dip of the control voltage with the typical fit | the restart latency is not compensated | open; the acquisition gear pulls it in and the model locks within 1.12 to 1.32 us at every grid frequency and corner |
| at tt the 3.0 GHz band sits 3% above the bandwidth's lower limit (3.59 MHz) | band 21 runs 0.56% slow at VDD/2, inside the comparator's 1% resolution, so the search keeps it and the loop locks above VDD/2, where the gain is 0.77 GHz/V | the pump table from every corner's fit over every band's whole lock range: band 21 takes code 14, 4.07 MHz there |
| the target sweep over every search outcome that a 1% comparator allows gave 3.12 to 6.87 MHz at ss and a phase margin down to 55.2 degrees at ff with the typical-bands table (`vesband_model bench` on the model bench's fits at commit 7368231) | one code a band chosen from the typical bands at the lower half of each band: between the corners the bands move against the grid, and a target within 1% above a band's VDD/2 frequency locks that band at 0.37 to 0.41 V, where its gain is half or less | `vesband_model table` chooses each band's code on the sweeps of all three corners' fits: 3.52 to 8.98 MHz and at least 58.5 degrees over the sweep, 4.07 to 7.55 MHz at 3 and 6 GHz |
| at ff C1/C2 was 15.2 with the ring's load on vctrl counted, so the phase margin could not rise much above 58 degrees | the ring loads vctrl with 0.58 pF at ff, which does not follow cap_scale, beside C2's 0.525 pF | C2 drawn at 0.12 pF: C1/C2 of 25 at ff and 34 at tt |
| the model took the pump's dc current as the loop's gain | the dc current is measured with the switches held on, not with the pfd driving them | the pfd-driven slope at codes 0, 2 and 31, 0.5 to 4.9% below the dc current |
| the loop bench at ss stopped with its fit's slope more than a factor of 2 from the dc current (clean-clone CI run of commit 75d77d9) | the settling run's pump code there is 0, and the model bench's code schedule compared the first code with an unset previous one, which awk takes as equal to 0, so the deck ran every cycle at code 31 and read code 31's slope and zero-error charge as code 0's; the pfdcp bench's schedule had the same test | each schedule starts a new code on its first line |
| the model disagreed with the settling run by 25.5% of the step at tt and 43.9% at ss | the supply ramp and the bias start pull both filter nodes below their preset before the first compared edge (0.05 mV at tt, 0.72 mV at ss, about 600 ppm), so the run is a frequency step on top of the phase step; and the model's static error was fitted at code 2 and VDD/2, where the run sits at its own code and control voltage | the model starts from the filter offsets measured in the run, and the loop bench's fit measures the zero-error charge at the run's code and control voltage: 7.87, 5.13 and 3.34% |
| the pump deck's operating point at ff and -40 C failed under every one of the oscillator decks' solver set-ups | a different deck meets a different singular pivot | the model bench's bias, pump and filter decks try ngspice's own set-up first, then the oscillator decks' |
| in the model bench's zero deck, the first zero-error segment after the gain cycles read code 31's +40 ps charge as 2.046 fC against 1.892 fC without it, and each segment's last averaged cycle took the next segment's step (0.182 fC against 0.121 fC settled at code 4, tt) | the code and forced voltage change 2.5 ns before the first edge at the new code, inside the cycle before it | a spacer cycle at the code and voltage before each step, so no measured cycle holds a step |
| at the fast process and 125 C the model's bandwidth at 6 GHz was 9.60 MHz at 0.665 V (band 5, pump code 4) and 9.28 MHz at 0.735 V (band 7, code 5), and 9.22 MHz at 3 GHz with the comparator at the high edge of its resolution (band 22, code 13), against at most 9 (model bench by hand at those crossings, commit df645f4) | the pump table was chosen on the fits at tt, ss and ff alone, ff at -40 C. Hot, the fast ring runs slower, so 6 GHz falls on bands 5 to 7, where its gain is 4.5 to 5.7 GHz/V, and the pump gives 20.9 and 25.8 uA at those codes against 15.3 uA at code 4 at tt | the `model_crossings` bench fits the model at every crossing of 0.665 and 0.735 V with -40 and 125 C, and `make pump-table` holds the bands that the search picks there at 3 and 6 GHz to 3.5 to 9 MHz, among the codes that still hold the corners' sweeps: bands 5, 7, 17 and 22 take codes 3, 4, 11 and 12 (from 4, 5, 10 and 13), and the two hot crossings read 8.76 and 8.75 MHz (clean-clone CI run of commit bb2da4b) |
| at tt, 0.665 V and -40 C the comparator at the low edge of its resolution keeps band 17 for 3.0 GHz, which locks at 0.372 V, where the ring's gain is 0.75 GHz/V: 2.96 MHz against at least 3.5 | band 17 runs about 1% slow at VDD/2 there, and a code high enough to lift it to 3.5 MHz takes the ff sweep at 4.06 GHz, on the same band at 2.34 GHz/V, past 9 MHz | open: the table over the crossings gives code 11 and 3.11 MHz (clean-clone CI run of commit bb2da4b); listed in `signoff/pending` |
| the model bench's pump gain at 0.665 V and -40 C, at tt and ss, stopped with no positive slope on both sides at code 2 | after the detector's enable the pump's zero-error charge at code 2 starts near -9.5 fC a cycle and settles only after 7 (tt) to 13 (ss) cycles, where the bench waited 6 | the crossings bench waits 24 zero-error cycles at the first code and 6 at each other (`GAIN_ZEROS`) |
| the model bench's pump deck at ff, 0.665 V and -40 C found no operating point under any of its set-ups | not found; with gmin raised to 10 pS to 1 nS every operating point completes, but after a singular-matrix warning at the hold switch's drain node, and the values agree (ring current 3.83 uA, pump 11.65 uA at code 0) | open: that crossing is not run, listed in `signoff/pending` |

## Jitter estimate

| failure | cause | fix |
|---|---|---|
| the pump's noise read 4 dB low | its white floor was taken at 10 GHz, and its spectrum falls above 100 MHz | the pump's spectrum at each offset |
| the random-current check predicted three times the measured variance | ngspice's `trrandom` of type 1 draws uniformly, not from a Gaussian | type 2, the Gaussian |
| edge shifts after a kick drifted by 2.7 ps over 20 ns | the ring is still settling after start-up | every shift is taken against a twin run without the kick, never against a fixed period |
| ring and starving current together exceed the architecture's 3.0 ps oscillator budget at ff (3.27 ps) | the ring's bias mirrors copy the bias block's and their own current noise onto the starving gates, filtered only by the bias node's pole near 30 MHz | the starving filters, next row |
| the starving current gave 2.83 of 3.20 ps at tt, 1.71 of 2.60 at ss and 3.24 of 3.41 at ff (model estimates from simulated sensitivities and device noise, the model bench by hand on commit 7368231) | as above | an RC between each mirror diode and its big gates, 70 kOhm and 0.7 pF on the foot gates and 50 kOhm and 1.2 pF on the head gates, with a pass gate across each resistor while `hold` is high. The estimate is 2.13, 2.11 and 2.22 ps at tt, ss and ff, of which the starving current gives 1.27, 0.66 and 1.60 ps and the filter resistors 0.83, 0.47 and 1.12 ps (model estimates, the model bench by hand on commit 7c6c090 with the table of commit 7368231). The 2 ps aimed at is missed at every corner: the leakage through the resistors and the start through the bypass bound the resistor and the capacitor (oscillator rows), and at ss the ring, pump and loop resistor alone give 1.95 ps. With the bypass open the ring runs 0.013%, -0.006% and 0.050% off its bypassed frequency at tt, ss and ff, and the filtered gates move by less than 0.03 mV as hold falls (schematic, runs by hand on commit 7c6c090). On the pump table from the three corners' fits of the filtered ring the estimate is 1.77, 2.08 and 1.92 ps (model, the clean-clone CI run of commit a3f5a19), missing the 2 ps aim at ss alone, where the loop resistor (1.43 ps) and the pump (1.03 ps) lead |

## Bench run time

| failure | cause | fix |
|---|---|---|
| the first-trial bench takes about 43 s a deck alone, 44 decks at ss, most of it through the 38-cycle hold (seed 1206 at ss, -40 C, by hand on commit a613767) | every reference edge and the 100 ps maximum step hold the step down through a hold in which only the reference window moves | a free step through the hold, with `nostepsizelimit` until 155 ns, stopped with "timestep too small" at the first reference edge (`ref_in`, 5 ns); dropped, the bench keeps the comparator's attempts |
| decks with a free step after the supply ramp stopped with "timestep too small" at high-impedance bias nodes (`xbias.mid` in the search trial at tt, the bias diode in pfdcp at ff) | the step grew across the bias nodes' slow settling and then met a clock edge | decks with a running ring keep a fixed step; pfdcp retries with fine steps from the start |
| the settling run with free steps drifted the phase error by up to 1.3 ps over 200 ns and moved the model agreement from 7.87 to 4.89% | at the default `trtol` the filter capacitors' truncation error allows millivolts of wander on the control node | `.option trtol=1` in that deck (0.5 ps of drift, 7.81%) |
| the search trial at 3 GHz, added beside the 6 GHz one, stopped with "timestep too small" at `xbias.mid` at ff and -40 C, 9.7 ns into the deck, at its 6.7 ps step (1/50 of a 3 GHz cycle), and again with `.option abstol=1e-10` | the bias block's start needs a finer step at that corner | a 5 ps step stopped at the same node 61 ns in, so a 3 GHz deck that stops that way runs again at the 6 GHz trial's 3.3 ps step; free steps before the release stopped at the same node at tt |
| the two trials took 1000, 1104 and 1621 s at tt, ss and ff (the ff figure with the 3 GHz deck's rerun at the finer step) against about 750 aimed at | the 3 GHz deck runs the same 68 ns of bias start and hold before its trial as the 6 GHz one, and its step is held down by the divider's, latch's and bias's edges, not the ring's | not mended: starting the trials after 10 reference cycles instead of 16 left the control voltage 4.1 mV from VDD/2 in the first run's cycle at tt (against 2.0 mV), too close to the 5 mV row, and a 13 ps step stopped at `xbias.mid` |
| the phase detector bench with free steps between its edge windows stopped with "timestep too small" at the reference driver's inner node, 6.08 ns in at tt | the step grew across the quiet part of the cycle and then met the reference's falling edge, as in pfdcp | a fine window around each reference fall as well |
| the same bench stopped at 1 ps and 0.8 ps at ff, 0.24 ns in at the reference driver's inner node, and ran only at 0.6 ps, where its output skew read 0.75 ps against 0.79 ps | the free step from the cold start, where the driver's output overshoots vdd at ff | the first nanosecond at the fine step; the deck then runs at 1 ps and reads 0.79 ps |
| pfdcp without its window at the reference fall stopped the same way 34.09 ns in at tt, at 1 ps and again at 0.75 ps | the same | the window kept, from 50 ps before the fall to 150 ps after |
| pfdcp with free steps in the steady middle of each long pulse read code 0's up current at tt as 10.126 uA against 10.277 uA, and its largest slope as 1.096 against 1.080 | the mean meter current over the pulse moves with the free step | the long pulses keep the fine step throughout |
| the divider sweep on free steps counted 23 and 24 at ratio 23 and 22 GHz, which counts right at 1/50 of a period (tt), and its 6 GHz deck stopped with "timestep too small" at the clock driver 0.2 ns in | free steps are too coarse for the TSPC edges | the sweep and the 6 GHz runs keep their steps |
| the divider's 6 GHz runs at tt, ratios 12 and 24, at 2.5 ps read an output delay of 30.575 ps and at 3.3 ps 30.730 ps, against 30.519 ps at 2 ps, and 0.07% and 0.2% more power | the delay is not settled to 0.1 ps above 2 ps | 2 ps kept |
| the oscillator bench with its four control levels in one run per code read code 31 at VDD as 2.29028 GHz against 2.29185 GHz from its own operating point (schematic, tt) | the bank's nodes behind open switches keep a state that depends on the level before | one run per level kept |
| the oscillator bench at 1.5 times its step read code 0 at VDD/2 as 9.0812 GHz against 9.0904 GHz (schematic, tt) | the ring's simulated period still moves with a step of that size | the step kept |
| the duty bench's open-loop deck at tt and 40% input, at a 5 ps step, saved 12% and moved the spine duty by 0.023% at its first code, and at 7 ps saved 31% and moved it by 0.30%, one code | the step bounds almost every time point (360 a nanosecond at 3.5 ps), so only a coarse step saves much | 3.5 ps kept |
| the whole trial deck's operating point put the comparator's bias near zero current (`ibias_cmp` at 0.12 V against 0.37 V running, tt) | the bias block's switched-capacitor reservoir has no dc discharge path, so at dc it charges towards the supply and its loop turns the source off | the reservoir is held at VDD/2 during the operating point; the half-supply stack, the pump current and the ring's mirror start at their running levels (`mid` 0.350 V, `cp_node` 0.350 V or 10 uA, `ibias_vco` 0.428 V) |
| free steps, and maximum steps of 10 and 20 ps, stopped the 6 GHz trial deck from its operating point with "timestep too small" at `xbias.mid`, within 2 ns of the start or of the switch from the fine step | as from the cold start, the bias node does not converge at a large step while the ring runs | the idle cycles before the release keep the trial's own step |
| from its operating point the 3 GHz deck stopped at `xbias.mid` 31 ns in at its 6.7 ps step at tt, with the restart released after 2 cycles | not found; with 5 or 7 cycles of hold the same deck ran through | the rerun at 3.3 ps stays |
| releasing the restart 2 cycles after the operating point read `vctrl_n12_mv` as 0.48 mV at tt, against 0.63 mV after 7 cycles | the ring's start lifts the control voltage by about 4 mV through its varactors, and the filter's zero brings it down to its running level within about 30 ns at tt and 45 ns at ss, so the first run's cycles carried the start | 5 cycles of hold, settled at tt (1.402 mV against 1.431 after 7 cycles). At ss the control voltage and the comparator's bias (1.4 mV on `ibias_cmp`) still trail in the first run, and `vctrl_mv` reads 1.083 mV against 1.261 after 9 cycles of hold |
| at ff and -40 C the whole trial deck has no operating point: dynamic and true gmin stepping, source stepping and the transient operating point all fail ("trouble with node xbias.mid"), also with `xbias.mid` held at VDD/2 and with source stepping alone, 20 gmin steps or KLU | not found; ngspice names the first unconverged node in netlist order | a deck whose operating point fails starts from the cold supply ramp with `uic` and 16 cycles of hold, so ff keeps the old bench's run time |
| the same at ff and -40 C by blocks, the trial deck's `op` alone (no kick, schematic): bias, filter and ring alone converge with dynamic gmin stepping, but adding either the detector and pump or the divider and comparator to them fails with every node at NaN, and the full deck fails with a singular matrix at the ring's bank and varactor instances first | not found; no one block is the cause | open: at ff the loop and the trial still start from the supply ramp, which costs about 1200 CPU-s over their other corners |
| the bench took 706 and 737 CPU-s at tt and ss from the operating point (724 and 775 s printed) and 1274 at ff from the cold ramp, against about 600 aimed at | each deck's 13 cycles from the release to its stop, at a fiftieth of the oscillator's period, are two thirds of its time points, and fewer cycles of hold leave the first run on the ring's start | not mended |
| the model bench's oscillator runs, stepped on the truncation error alone up to 40% of each run and at their fixed step from there, stopped with "timestep too small" at the ring's input node at codes 2 and 8 at tt, and at code 31 with free steps up to 44% | the ideal current into the input diode leaves a high-impedance node, as at the bias nodes above | dropped; those runs keep their fixed step from the start |
| oscillator runs of six periods of the slowest and at least 1.5 ns, against eight and 2.5 ns, moved the model's bandwidth at 3 GHz from 3.589 to 3.569 MHz, the control voltage at 3.75 GHz from 0.3776 to 0.3781 V and the largest search lead from 84.6 to 83.4 degrees at tt (model on the shorter runs' curves with every other fitted value of the clean-clone CI run of e9822ca) | the ring's input node takes a kick as the ring starts and drifts for more than 10 ns after it, so a frequency moves by up to 0.03% with where its window falls, and the gain at 3 GHz is the small difference of two levels' frequencies | dropped; the runs keep the bands bench's lengths |
| the comparator bench at chgtol 3e-17 in place of 1e-17, at its 100 ps maximum step, took 18% fewer steps and Newton iterations on seed 1203 at tt and moved its latch input by 0.03 mV, but stopped with "timestep too small" in 2 of the 5 nominal decks at ff (`even` and `ratios`) | the same stepping across the comparator's femtofarad nodes as at 1e-16, less often | dropped; the bench's first attempt stays at 1e-17 |
| the comparator bench's first attempt at a 100 ps maximum step stopped with "timestep too small" in 10 of its 25 decks at ff, each then running again at 50 ps, so the corner took 1113 CPU-s against 1004 before (tt and ss, cold included, ran every deck at 100 ps) | the fast devices' edges meet the larger step as at 1e-16 | the fast corner starts at 50 ps |
| the loop bench's settling run, with the truncation error setting the step between the edge windows over the 50 read cycles, settled its static phase error at -13.0 ps against -14.9 ps with the fine step throughout (tt), with one gap a cycle as with two | the gaps between the windows, not the oscillator's clock, set the figure | the read cycles keep the fine step; `trtol=0.3` moved the figure to -14.6 ps and `trtol=0.1` stopped the short first run with "timestep too small" at the release |
| the short first settling run without the fine step over the last 51 cycles stopped with "timestep too small" at `xbias.mid` 3.3 ns after the release (tt) | the free step after the release window | the fine step runs to 12 ns after the release |
| the whole deck with a free step before the release aborted at once after the first fine window (tt) | the kit's devices with a running ring | the lock run starts from its operating point and releases at 10 ns instead |
| from its operating point, the whole deck with both filter nodes on ideal switches jumped 3 mV on vctrl as the switch opened, and ran 900 ppm slower within 15 ns with vctrl held (tt) | the switch cut the ring's ripple current at one instant; the ring's bias mirror, the bias block's comparator loop and the corrector's averaging nodes start from the operating point of a stopped ring and an idle reference | vctrl through 500 Ohm, the C1 hold moved by the ring's dc current across the filter's resistor, and the comparator loop and ring mirror preset from their own settled runs; the ring still slowed by about 800 ppm over the first 16 ns (tt), which is open |
| the lock run's operating point with the comparator loop and ring mirror preset met "singular matrix" at the varactors' inner nodes under ngspice's default set-up, and failed under each of spice_op's set-ups at tt (source stepping, spice3 gmin stepping) | the first Newton pass and the stepping schemes meet the varactors' nearly floating inner nodes | dynamic gmin stepping without the first Newton pass (`noopiter gminsteps=1`), tried first on a copy of the deck that stops at 100 ps |
| at ff the whole deck with the comparator loop and ring mirror preset found no operating point under any set-up (dynamic, true and spice3 gmin stepping, source stepping, KLU) | not found | the lock run falls back to the preset run and the placed run from the supply ramp at that corner |
| with the starving filters in, the lock run at tt found no operating point under any set-up either, and fell back to its start from the supply ramp (1825 s against 730; the clean-clone CI run of commit a3f5a19) | the `.ic` held the mirror diodes and, through the filters' resistors, their filtered gates at once | only the filtered gates are preset; the diode nodes are left to the operating point, which then solves at tt and ss (the operating-point decks of that run, by hand) |
| at ff the locked run's fallback, a preset run and a placed run both from the supply ramp with the divider released at 61 ns, took about 1170 CPU-s against 390 from the operating point at tt (clean-clone CI run of commit 89c852d) | the bias block's comparator loop and the filter's start were waited out twice from zero | the locked run's own deck starts from the supply ramp with the comparator loop, the pump bias and the ring's filtered gates preset (those on capacitors to vdd less vdd) and the fixture holding the filter, and releases at 20 ns: 0 count errors, 0 of 10 wrong signs, 18.98 ps at the first edge and 4.6585 mW against 19.38 ps and 4.6644 mW, about 600 CPU-s with the failed operating point (by hand at ff, band 9, pump code 5) |
| that deck's fixture current, read over 1 ns before the C1 hold moves, read -192 nA at ff where the ring's settled current is about -60 nA | the bias block's switched capacitors move the fixture's current by about 200 nA between alternate reference cycles | from the supply ramp the current is averaged over two reference cycles (-85 nA) |
| the search trial from the cold ramp needed 16 cycles of hold at ff, and with 8 cycles and the bias block preset read 20.9 mV on `vctrl_n12_mv` and a wrong decision | the ring did not run for its first 40 ns, its bypassed starving gates charging from the bias block's 10 uA, and hold at the full level from the first instant drained C1 into vref while vref was still near zero | from the cold ramp the ring's filtered gates are preset as in the locked run and hold follows the supply, and the trials release after 6 cycles: 0 wrong, `vctrl_mv` 1.602 against 0.651, leads 72.0 and 62.4 degrees against 68.6 and 67.7 (tt from its operating point 73.1 and 61.9), 1096 CPU-s against 1333 on a busier machine (by hand at ff) |
| the duty search with each seed's window moved by the mean distance of its earlier flips from its spine-average estimate, and its later input duties started at its own flip so far, simulated 563 ns at tt against 747 but found another code pair in 2 of 30 cases at tt and 3 at ss, where `error_max_pct` read 0.984 against 0.993 (by hand) | a code within about a tenth of a code of the detector's flip reads with the lag of whatever came before it. Seed 101 at 60% read code 52 as 0 at 9.3 ns, when the averages' difference was still 0.36 mV short of its settled value (a code moves it 4.7 mV), and reads 1 from 13.3 ns on. The reference read code 44 of seed 67 at 60% as 1 only 7.8 ns after a 7-code step, and a 29 ns hold of it reads 0 | dropped. The search keeps its path. Taking only a read that closes the pair one cycle early saved 6.7% of the simulated time at tt and moved a spine duty by 0.029%, and was not kept either |
| the model bench's kick decks with the first kick at 1 ns in place of 2 ns stopped the impulse sensitivity with "fewer than 2 edges before the first kick" (tt, the noise decks alone on the fit of run model-a) | the kicked runs' edge lists start at 1 ns, so the window before the first kick held no edge | dropped; the 2 ns before the first kick are 12% of each kick deck |
| with the model bench's oscillator curves scaled by 1 + 1e-5, the model alone read `search_lead_min_deg` as 49.7 against 54.9, and with the pump slopes scaled by 1 + 1e-4, `bandwidth_max_mhz` as 7.0947 against 7.0939 (tt, fit of the clean-clone CI run of 89c852d) | not traced for the lead | the ring and zero-error decks keep their steps and lengths, since a shortcut there has to leave the curves and slopes unchanged in their sixth digit |
| pfdcp with a free step from 160 ps after each cycle's later edge to 40 ps before the divider fall read the least slope at tt as 0.922 against 0.935 and the static phase error as 10.375 against 10.344 ps, with single charges moved by up to 0.0013 fC (by hand, a run which also had the reference fall's window at -20 to +100 ps) | the trapezoidal rule rings on the meter current by about 2.7 uA from step to step from the end of a pulse until the divider fall's corner resets it, and a window edge inside that stretch ends the ringing at another sample | the cycle's window holds to 90 ps past the divider fall |
| pfdcp with the window after the reference fall cut to 60 ps stopped with "timestep too small" at `ibias` 50.0855 ns in, 85 ps after a reference fall (tt, the first 60 ns of the deck, by hand) | the free step grew from 60 ps after the fall into the detector's settling | the window runs 100 ps past the fall, which ran through at tt, ss and ff |
| the divider's ratio 12 deck under KLU took 12.5 CPU-s against 10.6 s under the default solver, back to back at tt (by hand) | the matrix is small (425 equations) and the devices' load takes 92% of the run (ngspice's `rusage`) | dropped; the decks keep the default solver |
| the divider's 6 GHz decks with the clock from a B source took 13% fewer steps, but ratio 24 at tt read its output delay 0.026 ps later and its power 0.03% lower (16.9122 against 16.9173 uW, by hand) | the pulse source's breakpoints put a time point on each corner of the clock ramp, which the B source does not | the 6 GHz decks keep the pulse source; the sweep, which reads only counts, takes the B source and counted as before at 22 and 24 GHz (tt) and 16 and 18 GHz (ss) |

## Whole transistor loop

| failure | cause | fix |
|---|---|---|
| the whole deck's phase error grew from 30 to 90 ps (tt) and 133 ps (ff) in 60 ns before decaying | the preset aimed at the filter capacitor's node, not the ring's frequency: the ring deck reads its curve before the foot mirrors settle (0.1% fast), vctrl sits 1 to 1.8 mV below the capacitor node through the varactors' leakage (0.1 to 0.18 uA, 0.12%), and the 11.7 mV of ripple on vctrl through the varactors slows the ring by 0.075% | `make loop` measures the whole deck's own frequency with the detector off and corrects the preset by the error over the band's gain (within 170 ppm at tt and ff); the curve's early read in the shared ring deck and the varactors' leakage are open |
| the first corrected preset gave ngspice an empty deck | a `local step` shadowed the global transient step through bash's dynamic scope | the variable renamed |
| at ff the ring slowed by 0.04% in one step at about 268 ns while the filter, the charge and the supply current stayed smooth | not found | open |
| with the starving filters merged, the locked run at ff, which starts from the supply ramp for want of an operating point, found no second divider edge before its stop, and CI's deck was reverted (commits 7fe1681 and b5db9f5) | the filtered gates started from zero and charge through 49 and 60 ns filters; given their settled values as `.ic`, the head gates' node, whose capacitor hangs from vdd, rose with the supply to about 1.0 V and starved the ring | the supply-ramp deck starts the foot gates at their settled value and the head gates at it less vdd; the ring then runs at 5.903 GHz from 30 to 40 ns and 5.909 GHz from 50 to 60 ns at ff (the preset run's deck by hand, schematic) |
| the whole deck of `make step` (commit 31d1cb8, by hand at tt 4.75 GHz, ss and ff 6.0 GHz) read its start over the 20 ns before the release with 303, 174 and 451 ppm of drift that vctrl's own change does not explain, against 40 | vctrl falls from its 0.307 V preset to 0.20 V within the first 5 ns as the varactors take their charge from it, C1 refills it through the filter's resistor over about 35 ns, and the ring keeps speeding up after vctrl is still, by about 30 ppm a nanosecond at tt. A ring alone with its starving filters in and its filtered gates at the bypassed run's values (probe, tt, band 9) lifts the foot gate by 1.3 mV as the ring starts and slows by 380 ppm over the next 180 ns as it decays, the opposite sign, so that is not the whole cause | open: the make step comparisons stay refused |
| in those runs the whole loop at tt went from its 29.7 ps step to -63 ps at 160 ns and -39 ps at 400 ns (109 ppm, 21.6 ps of wander over the last 50 cycles), and at ff it still wandered by 75 ps (380 ppm), while the model from the same start settles near +5 ps at tt (231% of the step with the start's limit lifted, by hand) | the ring still drifts after the release, and the loop tracks that drift as a frequency ramp; not separated from a static offset | open |
| the model against the locked run's ten cycles, from the deck's start before the pfd's enable (on the locked runs of the clean-clone CI run of commit 985e8c7, vctrl taken from the written charge and C1, by hand), read 42.6 ppm of start uncertainty at tt and 717 ppm at ff, and at ss, with 22.8 ppm, differed by 128% of the step with the loop bench's one static error and 66.8% with the static terms at the run's code and band (26.8% at tt with the start's limit lifted) | at tt vctrl falls 0.8 mV below C1 after the fixture opens, where the fixture read -26 nA and the ring's current settles near -58 nA, and at ff the ring speeds up by about 500 ppm over 10 ns from its ramp start. At ss the transistor error stays near 22 ps over the ten cycles while the model corrects to -8 ps: the filter's charge rises by about 0.02 fC a cycle where the pump's zero-error charge and slope at that code give about 0.44 fC (cause not found) | the start: the locked run's fixtures now hold the ring's filtered gates as well and open at 3 ns (rows below); the ss difference is open |
| the ring's dc current into vctrl in the whole deck, read as the fixture's current with vctrl held through 500 Ohm before the locked run's release (clean-clone CI run of commit 985e8c7), is -25.9, -21.7 and -84.9 nA at tt, ss and ff, where the model bench's ring deck with vctrl on an ideal source reads -72.7, -55.5 and -82.5 nA at the same 6 GHz bands (runs static-a to static-c) | not found; the fixture leaves the ring's ripple on vctrl, which the ideal source removes, and a shift of 47 nA at tt moves the static phase error by about 12 ps at the 6 GHz code | open (probe only): the model keeps the ideal-source tables |
| the locked run's start, read over the 20 ns before the pfd's enable, moved 42.6, 22.8 and 717 ppm more than vctrl explains at tt, ss and ff (the clean-clone CI run's locked decks, vctrl from the charge and C1) | at ff the supply ramp lifted the head gates' filtered node 11 mV above its preset (292.4 against 281.4 mV) and the foot gates' 2 mV below it, and both relaxed through their 70 ns filters, so the ring sped up by 1500 ppm over 25 ns with vctrl held. At tt the fixture's current, read over 8 ns that end in a partial ring cycle, gave -26 nA where whole cycles give -58 nA, so the C1 hold was 0.33 mV low and vctrl fell by 0.6 mV within 8 ns of the fixture's opening (copies of the CI decks with those nodes written, run lockstart-b) | the gates are held through 200 Ohm with the filter, and the fixture's current is read over whole ring cycles |
| the filtered gates held through ideal switches and moved to the level at which their fixtures carry no current: a read from 1 to 2.4 ns moved the foot gate by 5.7 mV, and once released both gates jumped by 0.3 to 0.7 mV (tt, runs lockstart-d and lockstart-e) | the fixtures carry the gates' 100 uA of ring ripple, whose average over whole cycles still moves by hundreds of nA with the window's end, and without their ripple the gates sit at another level | dropped. The gates are held through 200 Ohm, which leaves their ripple, at the ring's own preset |
| hold raised over the start to bypass the starving filters: with hold high the operating point stopped with "timestep too small" at `xbias.mid` (tt), and from the supply ramp the gates left the bypass 15 mV off and the ring sped up by 1500 ppm across the read (ff, runs lockstart-f and lockstart-g) | with the bypass closed the ring's ripple currents reach the mirror diodes and pull them off their level (pbias at 299.6 mV against 284.3 mV once open) | dropped |
| with every fixture carrying almost no current when opened 1 ns before the release, vctrl still fell by 0.5 mV within the read, 31.9 ppm at tt and 79 ppm at ff (runs lockstart-h and lockstart-i) | once free the ring draws about twice as much from vctrl as when held through 500 Ohm (30 to 45 nA held against about 85 nA free at tt, 60 to 77 against about 110 nA at ff), with the same ripple on vctrl; not traced further | the fixtures open at 3 ns (6 ns from the ramp) and vctrl settles before the read |
| the vctrl fixture alone opened early, with C1 and the gates held to 1 ns before the release: vctrl fell another 0.35 mV once they opened, 29.5 ppm at tt and 44.4 ppm at ff (runs lockstart-j and lockstart-k) | as above, C1's and the gates' release also raised the ring's draw on vctrl | every fixture opens at the same time |
| every fixture opened early, with the divider released where its edges are read, gave 58 ppm at ff against 9.3 ppm at tt (runs lockstart-n and lockstart-m) | at ff the divider's start raised vctrl by 0.4 mV and moved the ring by 560 ppm over 10 ns, three times what vctrl's rise explains | from the ramp the divider runs from 6.5 ns, four reference cycles before its edges are read: 12.2 ppm (run lockstart-q) |
| the divider released early from the operating point as well read 40.2 ppm at tt (run lockstart-p) | with the divider running, vctrl settled more slowly after the fixtures opened and fell by 0.44 mV within the read | from the operating point the divider is released at its count |
| the locked run with these fixtures read 3.0413, 2.0425 and 4.6695 mW at tt, ss and ff against 3.0372, 2.0401 and 4.6585 mW in the clean-clone CI run, 0.12 to 0.24% more (runs lockstart-r, by hand with CI's band, pump code and control voltage) | not traced. At ff the CI deck's head gates sat about 8 mV above their preset through its power window, which starves the ring. At tt the supply current before the release was the same within 1.3 uA with the gates held or free (runs lockstart-h and lockstart-b), but fell by about 18 uA at the divider's release in the CI deck and by about 10 uA in this one | open |
| with a steady start the model still differs from the locked run's ten cycles by 34.07, 72.53 and 113.33% of the step at tt, ss and ff (clean-clone CI run of commit 532f9f9) | the locked run starts where the ring deck's curve puts the target, and the whole deck runs 1900 ppm slow of it at tt, so its error grows from 20 to 41 ps over the ten cycles while the model's, started at the measured frequency, grows to 47 ps; at ss and ff the model corrects far more than the deck | open: a preset from the whole deck's own frequency, as `make loop` takes, would cost another whole-deck run |

## Doubled wire loads

| failure | cause | fix |
|---|---|---|
| `bandwidth_low` at ss fell to 3.47 MHz against 3.5 (3.82 at the estimate) | the 3.0 GHz band, 14, locks at 0.340 V where its gain is 0.948 GHz/V (1.040 at the estimate), and the pump table, one code per band from the typical bands at the estimate, does not allow for it | the pump table from the three corners' fits over every band's lock range: 3.78 MHz at ss with doubled loads (`make wireload X=2` at commit bf30481) |
| with doubled loads at ss, `divider_speed` fell to 12 GHz against 12.8 and the locked run counted one cycle's charge against the error (`make wireload X=2` at commit bf30481) | not found; for the second, the error passes 2.2 ps in that run, inside the 16.5 ps static phase error at ss, which was not checked as the cause | open (pending `wireload_ss`) |
| `duty_error` at ss rose to 2.17% against 2 (1.24 at the estimate) | the bench's first read in each seed came before the detector had settled from the open-loop start code, 13 codes from the null at ss with doubled loads (see the duty-cycle corrector's table) | seeds start at the nominal 50% code, and the complement inverter is split into 1-fin instances. The row reads 1.08% at ss with doubled loads (schematic, `X=2 CORNER=ss bash benches/duty.sh`) |
| the first `make wireload` table listed the comparator and duty rows as having no figure | `signoff sim` exits non-zero when a row is missed, and the tool took that for a failed run | the figures file decides; the table was rebuilt from the same runs |
