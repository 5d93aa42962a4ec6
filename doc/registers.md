# Control logic registers

The control logic `vesband_ctrl` is programmed over APB with 32-bit data and word addresses. Transfers complete without wait states once the logic is out of reset. `pready` is low during reset and for one cycle after the internal reset is released, so that a transfer in that cycle waits. Read data and `pslverr` are registered while `psel` is high and held until the next transfer.

| address | register | access | reset value |
|---|---|---|---|
| 0x00 | CTRL | read and write | 0x0000_0001 |
| 0x04 | RATIO | read and write | 0x0000_0018 |
| 0x08 | STATUS | read only | 0x0000_0000 |
| 0x0C | OVERRIDE | read and write | 0x0000_0000 |
| 0x10 | DUTY | read only | 0x0000_0040 |

A write of N outside 12 to 24 (the whole 32-bit word is compared) is refused with `pslverr`, sets `ratio_refused` and leaves the running loop and the RATIO register alone. A write to STATUS or DUTY, and any transfer to another address, also answers `pslverr` and changes nothing. Unused bits read as zero.

## CTRL

| bits | field | description |
|---|---|---|
| 0 | enable | 1 runs the sequencer from bias start. Writing 0 turns the bias off, opens the loop and holds the spine low. Reset value 1, so the loop locks after reset without a write. |
| 1 | relock | Writing 1 starts a new band search from the hold wait. Reads as 0. |
| 2 | band_override | 1 replaces the search result by OVERRIDE.band and skips the search at the next closing. |
| 3 | pump_override | 1 replaces the pump table by OVERRIDE.pump_code. |

A change of either override acts on the outputs at once and does not start a new search.

## RATIO

| bits | field | description |
|---|---|---|
| 4:0 | n | Divider ratio, 12 to 24 (3.0 to 6.0 GHz). Reset value 24. |

Writing a new ratio while the loop is closed starts a new search. The divider receives the new ratio on the edge that opens the loop and holds the spine low, so the spine never runs with the loop pulling to a new ratio. Writing the ratio that is already set does not start a search.

## STATUS

| bits | field | description |
|---|---|---|
| 0 | locked | 32 consecutive reference cycles inside the lock window, and fewer than 4 consecutive wide cycles since |
| 1 | searching | the band search is running |
| 2 | cal_failed | no lock within 2 us of closing the loop. The loop is then held open at VDD/2 with the spine low until a relock, a new ratio or a disable. |
| 3 | ratio_refused | the last write to RATIO was refused |
| 12:8 | band | band code driven to the oscillator |
| 20:16 | pump_code | pump code driven to the charge pump |
| 31:24 | lock_count | locks acquired since reset, saturating at 255 |

## OVERRIDE

| bits | field | description |
|---|---|---|
| 4:0 | band | band code used while CTRL.band_override is set |
| 12:8 | pump_code | pump code used while CTRL.pump_override is set |

## DUTY

| bits | field | description |
|---|---|---|
| 6:0 | duty_code | duty-corrector code, reset value 64 |

A higher code raises the spine duty, as in the corrector's code ladder, which lifts the DC level of its ramp. When `duty_high` is 1 the code steps down by one, otherwise up by one, once every 8 reference cycles and within 0 to 127. The code holds while `dcc_enable` is low and for 10 reference cycles (40 ns) after it rises, while the duty detector recovers from the held-low spine.

## Sequence

Every control to the analog side comes straight from a flip-flop. `faster`, `wide` and `duty_high` pass two flip-flops before use. Times are in reference cycles of 4 ns.

| phase | cycles | controls |
|---|---|---|
| bias start and hold | 38 | `bias_enable`, `hold`, divider in restart |
| band search | 105 | five trials, `hold` on, `pfd_enable` off |
| closing | 1 | band and pump code applied, divider in restart |
| acquisition gear | 100 | `hold` off, `pfd_enable` and `gear` on, divider released |
| lock count | 32 or more | `gear` off, lock after 32 consecutive cycles without `wide` |
| locked | | `locked` and `dcc_enable` on, loss of lock after 4 consecutive wide cycles |

From reset release to lock takes 280 cycles (1.12 us) when the loop has settled by the end of the acquisition gear. A loss of lock, a relock or a new ratio returns to a 25-cycle (100 ns) hold wait and then searches again. The lock timeout counts 500 cycles (2 us) from the closing.

The band is held from the search until the next search and does not follow temperature. Within the band only the control voltage corrects a drift. A fast part whose band was searched at -40 C therefore loses lock as it warms towards 125 C, at every grid frequency from 3.0 to 6.0 GHz, which is a failing case (the schematic ring with the ff corner's process, supply and passives, run by hand on the bands that the search chose at -40 C). A slow part searched at 125 C and cooled to -40 C fails in the same way at 3.0 GHz. The lock detector then sees the loss and searches again. The spine is held low for the hold wait, the search, the closing cycle, the acquisition gear and the lock count, at least 263 cycles (1.05 us) after the loss is seen. Software that expects a large change of temperature can write CTRL.relock at a time of its choosing, which holds the spine low for the same time.

Each trial restarts the divider and then runs the comparator for two runs of equal length with the swap set between them. Counted from the trial's first cycle, the comparator is in reset for cycles 0 and 1 and the divider restart is high in cycle 0. The runs occupy cycles 2 to 1 + L and 3 + L to 2 + 2L, the swap rises at 2 + L, and the strobe is high from 3 + 2L for three cycles. `faster` is sampled at the end of the strobe's second cycle, one edge before the strobe falls, because the latch's output falls with the strobe. A run must pass two pulses of the halved divider output, four divider periods, so the trials with the widest period ratios run longer.

| trial | code bit | widest period ratio | run length L | cycles |
|---|---|---|---|---|
| 1 | 4 | 2.5 | 11 | 29 |
| 2 | 3 | 1.7 | 8 | 23 |
| 3 | 2 | 1.35 | 6 | 19 |
| 4 | 1 | 1.17 | 5 | 17 |
| 5 | 0 | 1.09 | 5 | 17 |

`faster` = 1 keeps the trial's bit. The result is the highest code whose oscillator at VDD/2 runs faster than the target, and code 0 is never a trial of its own. Results of 0 and 31 close the loop like any other, and a target outside the bank shows as the lock timeout.

### Divider restart preset

Each trial restarts the divider from a preset chosen by the ratio, driven on `preset` (3 bits) from the same flip-flop stage as `restart`, and the loop closes from preset 0. Each step of the preset puts the divider's first output edge 2 oscillator cycles later. Near a ratio of 1 one oscillator cycle is 180/N degrees of the halved period, so a first edge m cycles after the releasing reference edge leads by 180 (1 - m/N) degrees, and the table keeps that lead inside 45 to 90 degrees at every ratio. It is generated from the typical divider run (schematic): 7 clock edges from preset 0 to the first output edge, a 30.5 ps output delay, and a release 0.1 ns after the reference edge. Each lead range spans the release's phase against the oscillator, one cycle wide.

| ratio | preset | first output edge, clock edges after the release | lead near a ratio of 1, degrees |
|---|---|---|---|
| 12 | 0 | 7 | 69.1 to 84.1 |
| 13 | 1 | 9 | 49.5 to 63.4 |
| 14 | 1 | 9 | 58.4 to 71.3 |
| 15 | 1 | 9 | 66.1 to 78.1 |
| 16 | 1 | 9 | 72.9 to 84.1 |
| 17 | 2 | 11 | 57.7 to 68.2 |
| 18 | 2 | 11 | 64.1 to 74.1 |
| 19 | 2 | 11 | 69.9 to 79.4 |
| 20 | 3 | 13 | 57.1 to 66.1 |
| 21 | 3 | 13 | 62.7 to 71.3 |
| 22 | 3 | 13 | 67.8 to 75.9 |
| 23 | 4 | 15 | 56.7 to 64.6 |
| 24 | 4 | 15 | 61.6 to 69.1 |
