Design review
=============

The plan was reviewed before any circuit was designed, and a second reading of the plan and the
specification followed. Each finding below names the failing case, its severity, the fix that was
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
       The model's control-window rows are not built yet.
   * - DR-2
     - A search result of 31 is the normal result for 3.0 GHz at ff but was called a failure. Code 0
       was never a trial, so a target above the bank closed the loop on code 0 and ran to the rail.
     - serious
     - 31 is normal. One more comparison follows a result of 0. No lock within 2 us of closing sets
       calibration failed.
     - Not built yet: logic bench cases with targets above and below the bank, and the model grid.
   * - DR-3
     - Comparator bias from the pump's output conductance. At ss with a 90 degree lead and I/C of
       1e8 V/s the capacitor swings 0.33 to 0.53 V, always up first, an error of 40 to 400 ps against a
       40 ps signal that the swap does not cancel.
     - serious
     - Pump nodes held at VDD/2 by a fully differential integrator. One source and one sink are steered
       between the capacitors.
     - Not built yet: the ``comparator`` bench's bias at a period ratio of 1.00. The first-cut circuit
       follows the fix.
   * - DR-4
     - Comparator I/C spread and latch offset. At ff and 90 degrees an I/C of 1.64e8 V/s swings each
       capacitor to within 35 mV of a rail. At ss 21 mV of signal meets a latch sigma of 7.5 to 10 mV.
       Runs whose leads differ by one oscillator period leave pump mismatch uncancelled.
     - serious
     - Current from a switched-capacitor reference, I/C of 0.8e8 V/s, latch input pair of at least 32
       instances per side and 8 per cross-coupled device.
     - Not built yet: ``comparator_sign`` over 20 seeds at every corner.
   * - DR-5
     - Bandwidth above 9 MHz at tt or ff with 1.43 times the nominal loop gain (9.9 to 10.3 MHz).
     - serious
     - Crossover of 3.8 MHz (pump current times R of 0.16 V), one pump code per band, pump current
       flat within 5% over 0.2 to 0.5 V.
     - ``cp`` row ``pump_flatness`` at every corner. The model's bandwidth and phase-margin rows are
       not built yet.
   * - DR-6
     - Lock time at ss and 6 GHz. Codes 0 to 2 with a 7.6% frequency error at loop close leave the
       phase error above 60 ps for 0.85 to 0.96 us. A hold on vctrl alone leaves C1 58 to 70 mV off.
     - serious
     - Hold switch on the R-C1 node, acquisition gear of four times the pump current and half R for
       400 ns, divider restarted in phase with the reference at loop close.
     - ``cp`` row ``hold_settling``. The model's ``lock_time`` is not built yet.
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
     - Not built yet: ``duty_error`` over 10 seeds at every corner.
   * - DR-9
     - A closed-loop duty walk from 40% with a 7 ns detector takes 50 to 135 minutes a corner.
     - moderate
     - Each run starts within 4 LSB of its own null, then 16 decisions. The walk is shown by the model
       and the logic bench.
     - Not built yet: CPU time of the ``duty`` bench.
   * - DR-10
     - At ss and N = 24 the first trial at code 16 runs near 2.5 GHz, a period ratio of 2.3 to 2.4,
       outside the planned 0.5 to 2.
     - moderate
     - Windows gated to two pulses of each signal, ratios 0.4 to 2.5, strobe after the last window.
     - Not built yet: ``comparator`` cases at ratios 0.4 and 2.5.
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
     - To be fixed in the phase detector: an enable that holds up and dn inactive while the hold switch
       is closed, released after the in-phase restart.
     - Not built yet: one search trial on transistors with detector, pump and filter connected, with
       vctrl checked.
   * - DR-13
     - The logic chopped the duty loop but the detector had no chop input, so with 60% input the code
       stepped up and down around its start and the spine stayed near 60%.
     - serious
     - No chopping. The duty latch has enough instances to keep its offset small in itself, and
       ``duty_high`` is defined once: 1 when the spine duty is above 50%, latched on the rising edge of
       the reference. The corrector gets the reference as a port for that latch.
     - ``dcc`` first-cut bench prints the decision polarity. The ``duty`` bench is not built yet.
   * - DR-14
     - No bench counted the divider at any ratio but 24. A slip in the range extension could make
       N = 13 divide by 12 or 14 and lock at the wrong frequency with every row passing.
     - serious
     - A transistor divider bench counts input cycles per output for N = 12 to 24 after a restart and
       finds its highest input frequency.
     - ``divider`` rows ``divider_count`` and ``divider_ratios`` at every corner, the goal
       ``divider_speed_margin``, and ``loop_count`` in the closed loop.
   * - DR-15
     - At ss code 0 may give just 6.06 GHz at VDD/2. A VDD/2 offset of 11 mV makes the output truly
       slow at code 0, so calibration fails although the loop would lock a few millivolts above the
       held voltage.
     - serious
     - The comparison at code 0 does not fail the search. The loop closes at code 0 and the 2 us lock
       timeout decides. The VDD/2 reference is a divider of two like resistors, which has no offset.
       The model will include a hold-voltage error.
     - Not built yet: logic bench case and the model's control-window rows at ss.
   * - DR-16
     - Swapping the integrator outputs between the two runs cannot cancel the integrator's offset at
       the readout, because the latch sees the summing-node difference at the strobe.
     - moderate
     - The swap exchanges the inputs into the two window chains and the pump nodes at the integrator
       inputs. The latch inputs are AC-coupled through 40 fF and set to VDD/2 during reset, so the
       offset is stored there.
     - Not built yet: the ``comparator`` bench's decision bias at a ratio of 1.00 over 20 seeds.
