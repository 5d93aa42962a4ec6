Design review
=============

The plan was reviewed before any circuit was designed, and a second reading of the plan and the
specification followed. The first transistor loop, the revised plan and the junction areas were
reviewed in turn (DR-17 onwards), and then the landed margins (DR-32 onwards). Each finding below names the failing case, its severity, the fix that was
taken and the test or run that covers it. A finding whose part is not built yet says what will cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - DR-1
     - The bank was sized at the window edges but is searched at VDD/2. At ss and 5.5 to 6.0 GHz code 0
       reaches only about 5.3 GHz at VDD/2, so every trial reads slow. At ff and 3.0 GHz code 31 is
       about 3.1 GHz at VDD/2.
     - serious
     - Bank sized on VDD/2 frequencies: f(0, VDD/2) at least 6.06 GHz at ss, f(31, VDD/2) at most
       2.97 GHz at ff. Ring starving without resistors. First divider cell fast enough for f(0, VDD)
       at ff plus 10%.
     - ``bands`` rows ``band_code0_half_supply`` and ``band_code31_half_supply`` at every corner, and
       ``f0_top_ghz``. The divider's speed against ``f0_top_ghz`` is the goal ``divider_speed_margin``.
       The model's ``control_window_low`` and ``control_window_high`` rows at every corner.
   * - DR-2
     - A search result of 31 is the normal result for 3.0 GHz at ff but was called a failure. Code 0
       was never a trial, so a target above the bank closed the loop on code 0 and ran to the rail.
     - serious
     - 31 is normal. One more comparison follows a result of 0. No lock within 2 us of closing sets
       calibration failed.
     - Logic bench cases ``search_result_31``, ``target_above_bank`` and ``target_below_bank``, and the
       model grid (``make grid``).
   * - DR-3
     - Comparator bias from the pump's output conductance. At ss with a 90 degree lead and I/C of
       1e8 V/s the capacitor swings 0.33 to 0.53 V, always up first, an error of 40 to 400 ps against a
       40 ps signal that the swap does not cancel.
     - serious
     - Pump nodes held at VDD/2 by a fully differential integrator. One source and one sink are steered
       between the capacitors.
     - ``comparator`` row ``comparator_bias``: the nominal circuit's bias at a period ratio of 1.00, leads
       of 45 and 90 degrees, at every corner.
   * - DR-4
     - Comparator I/C spread and latch offset. At ff and 90 degrees an I/C of 1.64e8 V/s swings each
       capacitor to within 35 mV of a rail. At ss 21 mV of signal meets a latch sigma of 7.5 to 10 mV.
       Runs whose leads differ by one oscillator period leave pump mismatch uncancelled.
     - serious
     - Current from a switched-capacitor reference, I/C of 0.8e8 V/s, latch input pair of at least 32
       instances per side and 8 per cross-coupled device.
     - ``comparator`` row ``comparator_sign`` over 20 seeds at every corner, each seed's second run led
       one oscillator period away from its first, and the nominal case of the same kind in
       ``comparator_nominal_sign``.
   * - DR-5
     - Bandwidth above 9 MHz at tt or ff with 1.43 times the nominal loop gain (9.9 to 10.3 MHz).
     - serious
     - Crossover of 3.8 MHz (pump current times R of 0.16 V), one pump code per band, pump current
       flat within 5% over 0.2 to 0.5 V.
     - ``cp`` row ``pump_flatness`` at every corner, and the model's ``bandwidth_low``,
       ``bandwidth_high`` and ``phase_margin`` rows at every corner.
   * - DR-6
     - Lock time at ss and 6 GHz. Codes 0 to 2 with a 7.6% frequency error at loop close leave the
       phase error above 60 ps for 0.85 to 0.96 us. A hold on vctrl alone leaves C1 58 to 70 mV off.
     - serious
     - Hold switch on the R-C1 node, acquisition gear of four times the pump current and half R for
       400 ns, divider restarted in phase with the reference at loop close.
     - ``cp`` row ``hold_settling`` and the model's ``lock_time`` at every corner.
   * - DR-7
     - Lock window measured on pulse width. At ss the PFD's pulses last 52 to 95 ps at zero error,
       beyond the 60 ps window, so lock never asserts.
     - serious
     - ``wide`` comes from the phase difference, not the pulse width.
     - ``pfd`` bench prints the zero-error pulse width and the window at each corner.
   * - DR-8
     - The duty latch offset does not dither out. At ss an offset above 23 mV with 40% or 60% input
       parks the loop at 48.6% for 20 mV.
     - serious
     - Duty latch of at least 16 instances per input side and 8 per cross-coupled device.
     - ``duty`` row ``duty_error`` over 10 seeds at every corner, and ``make duty-loop`` (the closed loop
       with the logic, ten seeds at tt).
   * - DR-9
     - A closed-loop duty walk from 40% with a 7 ns detector takes 50 to 135 minutes a corner.
     - moderate
     - Each run starts within 4 LSB of its own null, then 16 decisions. The walk is shown by the model
       and the logic bench.
     - The ``duty`` bench's ``cpu_s``: each seed's search in one transient, inside 8 codes of the seed's
       own null, read two reference cycles after each step.
   * - DR-10
     - At ss and N = 24 the first trial at code 16 runs near 2.5 GHz, a period ratio of 2.3 to 2.4,
       outside the planned 0.5 to 2.
     - moderate
     - Windows gated to two pulses of each signal, ratios 0.4 to 2.5, strobe after the last window.
     - ``comparator`` nominal cases at ratios 0.4 and 2.5, in ``comparator_nominal_sign``.
   * - DR-11
     - Lock detector reads wide at zero error. When the earlier of up and dn, delayed 60 ps, samples the
       later one, both have already been cleared one reset delay after the later edge. A 30 ps reset
       delay reads low at 60 ps, so only errors of 30 to 60 ps count as in the window and lock never
       asserts.
     - serious
     - The delayed edge samples the clock levels of ``ref`` and ``div``, which stay high long after
       the edge, not the resettable pump pulses.
     - ``pfd`` rows ``pfd_wide_in_window`` and ``pfd_wide_missed`` on a sweep from -100 to +100 ps
       through zero, at every corner.
   * - DR-12
     - Nothing turns the pump off during the band search. The halved lead of 45 to 90 degrees keeps dn
       on for 25 to 50% of each cycle and pulls vctrl 25 to 100 mV below VDD/2, so the search picks a
       band that is too fast and the loop locks below 0.20 V.
     - serious
     - The phase detector's ``enable`` holds up and dn inactive while the hold switch is closed; the
       logic keeps ``pfd_enable`` low through the search.
     - ``search_trial`` bench: one trial at the 6 GHz band on transistors with the detector disabled and
       the filter on hold, rows ``search_trial_wrong`` and ``search_trial_vctrl_mv`` at every corner;
       the logic bench's directed search cases check that the pump stays idle.
   * - DR-13
     - The logic chopped the duty loop but the detector had no chop input, so with 60% input the code
       stepped up and down around its start and the spine stayed near 60%.
     - serious
     - No chopping. The duty latch has enough instances to keep its offset small in itself, and
       ``duty_high`` is defined once: 1 when the spine duty is above 50%, latched on the rising edge of
       the reference. The corrector gets the reference as a port for that latch.
     - ``dcc`` first-cut bench prints the decision polarity, and the ``duty`` bench searches each seed's
       flip code.
   * - DR-14
     - No bench counted the divider at any ratio but 24. A slip in the range extension could make
       N = 13 divide by 12 or 14 and lock at the wrong frequency with every row passing.
     - serious
     - A transistor divider bench counts input cycles per output for N = 12 to 24 after a restart and
       finds its highest input frequency.
     - ``divider`` rows ``divider_count``, ``divider_ratios`` and ``divider_speed`` at every corner,
       and ``loop_count`` in the ten locked cycles of the ``loop`` bench.
   * - DR-15
     - At ss code 0 may give just 6.06 GHz at VDD/2. A VDD/2 offset of 11 mV makes the output truly
       slow at code 0, so calibration fails although the loop would lock a few millivolts above the
       held voltage.
     - serious
     - The comparison at code 0 does not fail the search. The loop closes at code 0 and the 2 us lock
       timeout decides. The VDD/2 reference is a divider of two like resistors, which has no offset.
       The model will include a hold-voltage error.
     - Logic bench case ``slow_6g0_code0`` and the model's control-window rows at ss.
   * - DR-16
     - Swapping the integrator outputs between the two runs cannot cancel the integrator's offset at
       the readout, because the latch sees the summing-node difference at the strobe.
     - moderate
     - The swap exchanges the inputs into the two window chains and the pump nodes at the integrator
       inputs. The latch inputs are AC-coupled through 40 fF and set to VDD/2 during reset, so the
       offset is stored there.
     - ``comparator`` rows ``comparator_bias`` (nominal circuit) and ``comparator_sign`` (20 seeds, whose
       integrator offsets differ).
   * - DR-17
     - Driven by the detector, the pump's charge per reference cycle was not its current times the
       phase error: about twice on the up side, a third on the down side, not monotonic between -40 and
       -60 ps, and the zero-error charge drifted by 4 fC a cycle. The loop rang within 110 ps at tt and
       684 ps at ss.
     - serious
     - The detector's outputs drive the steering gates through tapered buffers, true and complement
       within 2 ps. The replica node is held at vctrl by a fast buffer, and the current regulator
       settles in nanoseconds.
     - ``pfdcp`` bench: slope of charge against error on either side, monotonic steps, settling and
       static phase error at codes 0, 2, 31 and 31 in gear.
   * - DR-18
     - The detector's own bench loaded it with 2-fin inverters, not with the 40-fin steering gates it
       drives in the loop.
     - serious
     - The ``pfd`` bench loads the detector with the pump.
     - ``pfd`` rows ``pfd_wide_in_window`` and ``pfd_wide_missed`` with the pump as load.
   * - DR-19
     - The pump's internal nodes settled over hundreds of nanoseconds, so the loop's last 50 cycles saw
       a pump still drifting.
     - serious
     - Internal nodes settle within 20 ns of the supply ramp. The loop decks ramp the supply with the
       detector disabled and wait 30 ns.
     - ``pfdcp`` figure ``settle_ns`` and the ``loop`` settling run.
   * - DR-20
     - The 450 ns whole transistor loop took 66 CPU-minutes at tt and CI 75 minutes, on a path past its
       120-minute limit.
     - serious
     - In CI the ``loop`` bench runs the two runs that the specification allows: a 600 ns settling run
       of the transistor detector, pump, filter and bias around an oscillator and divider fitted at the
       corner, and ten reference cycles of the whole transistor deck started in lock. The whole
       transistor loop is ``make loop``, run by hand.
     - ``loop`` rows at every corner from the two runs, ``cpu_s`` of every bench and the wall time
       printed by ``.ci/run``.
   * - DR-21
     - At ff the whole deck stopped at power-up with "timestep too small", reported at the bias block's
       VDD/2 node.
     - serious
     - The reported node is only the first in netlist order, and the bias block powers up alone at
       every corner. The bench drivers and the divider's inter-cell nets now carry wire loads, and the
       pump-current loop is faster (16 ns at ss). With every instance's junctions counted and 1 TOhm from
       each bench node to ground, the whole deck powers up and runs at ff.
     - ``bias`` bench figure ``startup_ns`` at every corner and the ``loop`` rows at ff.
   * - DR-22
     - An absolute rule on the charge fails near zero error: at ss a 95 ps zero-error pulse with up and
       down 10% apart reads as a 9.5 ps error.
     - serious
     - The slope of charge against error is judged on either side, and the zero-error charge is its own
       figure, the static phase error.
     - ``pfdcp`` figures ``slope_min_ratio``, ``slope_max_ratio`` and ``nonmonotonic_steps``, and the
       stretch row ``static_phase_error``.
   * - DR-23
     - The loop runs measured during power-up, and a supply ramp moves the ten-cycle run's first
       divider edge by about 1 ns.
     - serious
     - Both runs ramp the supply with the detector disabled and C1 and C2 preset, wait 30 ns and
       release the divider. The reference is placed from a short run of the same deck, and the detector
       is enabled 1 ns before the first compared edge.
     - ``loop`` prints the error at the first compared edge of both runs (``settle_initial_error_ps``,
       ``lock_initial_error_ps``).
   * - DR-24
     - The duty loop's delay of 4 to 5 cycles and the detector's start from a held-low spine use up the
       2% duty budget.
     - serious
     - One decision every 8 cycles, and the code frozen for 40 ns after ``dcc_enable`` rises.
     - Logic bench cases ``duty_from_40``, ``duty_from_60`` and ``duty_after_relock`` (final dither of
       one step), and the ``duty`` bench, which reads the spine duty at the codes either side of each
       seed's flip.
   * - DR-25
     - The bench table summed to 238 to 310 CPU-minutes.
     - serious
     - The duty bench searches each seed's flip code in one transient, the comparator decides 40 times
       a corner, and the benches add up to at most 200 CPU-minutes.
     - Every bench prints ``cpu_s``, the comparator decides 40 times a corner with its other cases nominal,
       and the README's CPU table sums the benches from a CI run.
   * - DR-26
     - A leftover extra trial at code 0 could refuse a valid 6.0 GHz request at ss.
     - serious
     - Removed. The 2 us lock timeout is the only failure test.
     - Logic bench cases ``slow_6g0_code0``, ``target_above_bank`` and ``target_below_bank``.
   * - DR-27
     - No circuit gives its transistors junction areas, and the bank's off state relied on that. With
       junctions code 0 falls from 8.39 to 4.67 GHz at tt.
     - serious
     - One junction rule for every instance, and a bank whose floating node carries only a switch's
       junction.
     - Every bench runs with junction areas from the rule in the README's blocks section.
   * - DR-28
     - Every bank topology leaves a switch junction on the ring, which eats the 5% margin of code 0 at
       ss.
     - serious
     - Ring and bank sized with junctions counted.
     - ``band_code0_half_supply`` and ``band_high_edge`` at ss with junction areas: 6.62 and 7.14 GHz
       (``bands`` run by hand on the committed circuits; the sign-off figures are in the README).
   * - DR-29
     - A series nmos bank switch loses code 31 at ff, and ideal bank capacitors bring back the passive
       spread.
     - serious
     - MOS units with their diffusion on ground behind a series slvt transmission gate.
     - ``band_code31_half_supply`` at ff with junction areas: 2.72 GHz (``bands`` by hand).
   * - DR-30
     - Extra load slows the divider's first cell. At ss it read 14 GHz against the 12.8 GHz row, and 12
       GHz once its inter-cell nets carried their wire loads.
     - serious
     - First cell sped up for at least 20% margin at ss, and 12.8 GHz added to the sweep.
     - ``divider_speed`` at every corner.
   * - DR-31
     - The varactors' diffusion on the control node adds about 0.145 pF to C2 and costs about 2 degrees
       of phase margin.
     - serious
     - The varactors' junction is counted in C2, and C2 is drawn smaller by as much.
     - C2 is drawn at 0.656 pF, 0.875 pF with the varactors' 0.219 pF of junction. The model's
       ``phase_margin`` at every corner, from the model bench's own measurement of R, C1 and C2.
   * - DR-32
     - The band search ran the comparator at a lead of 129 to 141 degrees (``search_trial``, every
       corner), outside the specification's 45 to 90, while the comparator bench ran its mismatch seeds
       at 90. At 135 degrees the bench's own seeds gave 2 wrong decisions of 40 at tt.
     - serious
     - Each trial restarts the divider from a preset chosen by the ratio (DR-38). The comparator bench
       runs its mismatch seeds at the larger lead that the table gives (85 degrees) and its nominal
       cases at the smaller (50) and the larger.
     - ``search_trial_lead_n12`` and ``search_trial_lead_n24`` at every corner; ``comparator_sign``,
       ``comparator_nominal_sign`` and ``comparator_bias`` at those leads; the model's
       ``search_lead_min_deg`` and ``search_lead_max_deg``.
   * - DR-33
     - The comparator's error lay in the pump, steering and integrator path as well as in the latch. On
       20 other seeds at 90 degrees 2 of 40 decisions were wrong at tt, and the latch input's mean was only
       about two seed-to-seed sigma.
     - serious
     - Mismatch drawn on one group of devices at a time (``make comparator-groups``) put 60% of the
       spread at 0.99 in the integrator and 58% at 1.01 in the source and sink. The integrator's sides
       are exchanged for the first run, so its offset's error changes sign between the runs; every
       steering switch is 12 fins; the source and its diode are degenerated by 10 kOhm, the sink is
       built of two-fin instances, and the reference diode and tail are repeated 160 nm instances, which
       cut the pump current's seed-to-seed spread at ff from about a quarter to a ninth.
     - ``comparator_sign`` with the project's seeds at every corner, and ``comparator_margin`` (mean
       over seed-to-seed sigma, at least 4). The group table and a check on twenty other seeds, made before
       the fifth attempt, are in the design failures' period-comparator section.
   * - DR-34
     - At ss, 0.665 V and -40 C the comparator decided 13 of 40 mismatch and 3 nominal cases wrong (bias
       50.4 ps): the sink's slvt pmos switches passed the 0.30 V summing nodes weakly.
     - serious
     - The sink's pmos switches, and with them every other steering switch so that their charge stays
       balanced, are 12 fins. The comparator bench runs its seeds and nominal cases again at 0.665 V
       and -40 C at its slow corner.
     - ``comparator_cold_sign``, ``comparator_cold_nominal_sign``, ``comparator_cold_bias`` and
       ``comparator_cold_margin`` at ss; ``make crossings``.
   * - DR-35
     - The bandwidth sat at the bottom of its window: the table came from the typical bands alone, and
       at tt 3.0 GHz the search kept band 21, which locks at 0.372 V where the gain is 0.77 GHz/V, for
       3.59 MHz against 3.5. With doubled wire loads ss gave 3.47 MHz.
     - serious
     - The pump table is chosen by ``vesband_model table`` from the model bench's fits at tt, ss and ff
       over every band's whole lock range, with 3.85 to 8.2 MHz asked at the 3.0 and 6.0 GHz targets.
       The rows at 3 and 6 GHz take the comparator's offset as fitted and at either edge of its
       resolution.
     - ``bandwidth_low``, ``bandwidth_high`` and ``phase_margin`` at every corner, with the project's
       ``bandwidth_margin_low`` and ``bandwidth_margin_high`` (3.85 and 8.2 MHz): 4.07 to 7.35 MHz and at
       least 63.8 degrees in the clean-clone CI run of commit a3f5a19 (model); ``make wireload X=2`` of
       the same circuits (``doc/wireload.md``).
   * - DR-36
     - A clean-clone CI run with one other simulation beside it ended SIGNOFF FAIL: every deck ran three
       to four times slower than in the project's own run, so the model bench passed its 15-minute
       time-out and the comparator bench its 20 minutes.
     - serious
     - Every bench's time-out is at least five times its time at its slowest corner in the project's
       clean-clone CI run.
     - ``.ci/run`` on a clean clone; the README's CPU table gives each bench's ``cpu_s`` beside its
       time-out. The benches and faults took 245 CPU-minutes in the clean-clone CI run of commit
       a060a71, still over 200 (``bench_cpu``).
   * - DR-37
     - The model did not describe the whole transistor loop: at tt and 4.75 GHz ``make step`` differed by
       50.5% of the step, while the settling run, whose oscillator shares the model's assumptions, agreed
       within 7.8%.
     - serious
     - The model's static terms are measured where the loop runs them (DR-43), it starts from the deck's
       measured state (DR-46), and the locked run's ten cycles give a second comparison (DR-41). Not yet
       met.
     - ``make step`` at tt 4.75 GHz and at ss and ff 6.0 GHz, by hand (README, phase step on the whole
       transistor loop): every start refused (174 to 451 ppm against 40), 139 to 214% of the step with the
       limit lifted; ``model_agreement`` and ``whole_loop_corners`` stay pending.
   * - DR-41
     - A ten-cycle comparison with the locked run measures its start unless the start is matched.
     - serious
     - The loop bench compares the model with the locked run's ten cycles from the deck's state before
       the pfd's enable (vctrl and C1 over the last ring periods, the ring's frequency over the 20 ns
       before it), and ``model_error_pct`` is the larger of that and the settling run's comparison, each
       printed on its own line.
     - ``model_agreement`` at every corner; ``model/agreement.sh`` in ``tests/step_compare_test.sh``, with
       a failing comparison in either place. In the clean-clone CI run of commit 532f9f9 the start reads
       7.1 to 12.6 ppm and the locked run differs by 34.07, 72.53 and 113.33% (pending).
   * - DR-42
     - The CPU budget had no room for the additions.
     - serious
     - The settling run draws no oscillator clock (the phase node gives frequency and phase), and the
       benches were cut from 278 to 245 CPU-minutes with the faults.
     - The README's CPU table from the clean-clone CI run; ``bench_cpu`` stays pending above 200.
   * - DR-38
     - No single restart timing gives 45 to 90 degrees over N = 12 to 24: a first divider edge m
       oscillator cycles after the release leads by 180 (1 - m/N) degrees, and the seven-cycle latency
       alone gives 75 degrees at N = 12 and 127.5 at N = 24.
     - serious
     - The divider takes a 3-bit preset, each step of which puts its first output edge 2 oscillator
       cycles later (7 to 15 clock edges after the release). The logic drives a per-ratio table,
       generated from the typical divider run, during every trial, and the loop closes from preset 0.
     - ``divider_preset`` at every corner; ``search_trial_lead_n12`` and ``search_trial_lead_n24`` at
       every corner; the logic bench's ``trial_presets`` case.
   * - DR-39
     - Moving the lead into range did not by itself make the comparator's row, because about 15 mV of
       the seed-to-seed sigma did not scale with the lead.
     - serious
     - The lead-independent part was the integrator's offset acting through the pumps' output
       conductance, which the integrator's exchange cancels (DR-33). I/C stays at 0.8e8 V/s. The
       latch's cross-coupled pairs grew from 8 to 16 instances a device, for the cold crossing.
     - ``comparator_margin`` at every corner, at the larger lead.
   * - DR-40
     - Sweeping the target from 3.0 to 6.0 GHz on each corner's fit, with every outcome that a 1%
       comparator allows, gave 3.12 to 8.64 MHz and a phase margin down to 54.4 degrees, although the
       rows at 3 and 6 GHz were met. At ff C1/C2 was about 16 with the ring's load on vctrl counted.
     - serious
     - The model bench runs that sweep in 10 MHz steps on its corner's fit, and the table is chosen on
       the sweeps of all three corners. C2 is drawn at 0.12 pF, so that C1/C2 with the ring's load is
       25 at ff and 34 at tt. One table holds the sweep, with little to spare at ss and ff, so the
       ring's gain was not flattened.
     - ``sweep_bandwidth_low``, ``sweep_bandwidth_high``, ``sweep_phase_margin`` and
       ``sweep_unlocked`` at every corner: 3.53 to 8.98 MHz, at least 58.6 degrees and no outcome
       without lock in the clean-clone CI run of commit a3f5a19 (model).
   * - DR-43
     - The model's static terms were measured apart from the loop: one zero-error charge, in seconds, at
       code 2 and VDD/2, and one ring current at band 8, where the loop bench read 12.06 ps and the model
       bench 5.47 ps at tt.
     - serious
     - The zero-error charge is a table by pump code and the ring's current a table by band, each measured
       by the model bench at the 3.0 and 6.0 GHz bands' code and locked voltage, with the pfd driving the
       pump, and by the loop bench and ``make step`` at their own run's point by the same deck. The model
       interpolates the charge in the code's current and the ring's current by band.
     - The model bench and loop bench at every corner; the model's static-term tests in ``make test``. At
       tt the ring's current is -72.7 nA at the 6 GHz band and -5.5 nA at the 3 GHz band.
   * - DR-46
     - A start taken from the run being judged can absorb a wrong loop gain.
     - serious
     - The start is measured before the pfd's enable, never fitted: vctrl and C1 over the last ten ring
       periods, the band's curve scaled to the ring's frequency over the 20 ns before it, and the
       uncertainty, the change of frequency between the window's halves that vctrl's own change does not
       explain. Above 40 ppm the comparison is refused.
     - ``vmeas start`` tests in ``make test``; ``tests/step_compare_test.sh`` (a recorded settling run at
       tt: 8.05% as fitted, 38.0% and 32.2% with the pump at twice and half its current, a 50 ppm start
       refused).
   * - DR-47
     - The model's loop gain took the pump's dc current, not the slope of charge against phase error
       that the pfd drives.
     - serious
     - The model bench's zero-error deck goes on to errors of 20 and 40 ps either side at codes 0, 2
       and 31, and the model takes each side's least-squares slope, interpolated by code, in the linear
       loop and in its pulses. The slopes sit 0.5 to 4.9% below the dc current.
     - The model's bandwidth, phase-margin and sweep rows at every corner in the clean-clone CI run of
       commit a3f5a19; ``vmeas gains`` and the model's pump-gain tests in ``make test``; ``pfdcp``
       slopes at the 6 GHz band's code (0.907 to 1.111 in the same run).
   * - DR-48
     - Cold, the first trial after the bias start read 1.01 as faster on 4 of 20 seeds, because the
       held divider's window output floated.
     - moderate
     - Reset holds both halved outputs low.
     - ``comparator_first_trial_sign`` at ss.
   * - DR-49
     - Fast and hot, 6 GHz fell on bands 5 to 7; the model's bandwidth reached 9.60 MHz, the pump table
       having seen three corners only.
     - moderate
     - The table also holds the crossings' 3 and 6 GHz bands.
     - ``crossing_bandwidth_high``, ``model_crossings``.
   * - DR-50
     - The band is held after the search, so a fast part searched at -40 C loses lock warming to
       125 C at every grid frequency.
     - moderate
     - Documented. The detector searches again, or software writes CTRL.relock.
     - Schematic ring, by hand only.
