Design review
=============

The plan was reviewed against the specification before any design work, by reviewers who had no part
in it and who worked concrete cases through it by hand. A second reading of the plan and the
specification added cases S1 to S3. Each fault below was fixed in the plan or the design. The last
column names the run or test that covers the fix, and its state in this tree.

Serious
-------

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 25 10

   * - ID
     - Failing case
     - Fix
     - Covered by
     - Status
   * - R1
     - A gate of SEL and the delayed clock either lets the logic time the sample or reopens the
       top-plate switches on every delayed edge.
     - A falling-edge flip-flop on CKD takes SEL. PHI_S is its inverted output and PHI_B follows its
       output at least 100 ps later, so every sampling edge is a receiver edge.
     - ``adc`` prints ``insertion0_ps``, ``insertion1_ps`` and ``spacing_error_ps`` from each word's own
       PHI_S crossing; ``skew_mc`` samples through the same flip-flops, with SEL toggled every other
       cycle to keep the run short.
     - done, 4 corners
   * - R2
     - The DAC settles only in the CK high phase less the logic's clock-to-output, about 0.9 ns at the
       slow corners.
     - Settle a 64 LSB step to 0.25 LSB within 0.8 ns at the slow corners. Every d_cosim bridge uses the
       locked corner parameter ``logic_delay``.
     - ``adc`` at every corner; the sampler bench prints the settling, held by the row
       ``dac_settling`` (at most 780 ps).
     - linearity met at 4 corners; settling 758 ps at slow_cold
   * - R3
     - An ideal quantizer sampled at the CK edge shows up to 1.3 LSB of error that no fit removes.
     - The ideal quantizer takes the source voltage at each word's own PHI_S crossing, measured in the
       same run.
     - ``adc``; ``tests/test_linearity.py`` (a record sampled at the clock edge shows several LSB).
     - done
   * - R4
     - A full-scale sine clips on the larger channel offset before mean subtraction.
     - An offset trim of sign and four bits in 0.5 LSB steps in each DAC, set by calibration. The
       offset row stays untrimmed.
     - ``model_mc`` searches both trims in every draw; ``tests/test_calibration.py``
       (test_offset_clips_without_trim_and_not_with_it).
     - met: trims -4 to +6 in the 60 draws at slow_cold; on the test's synthetic channels a 3 LSB
       offset gives 44.1 dB untrimmed and 48.8 dB trimmed
   * - R5
     - An offset bench on the whole ADC needs 22 CPU minutes a draw and CI overruns on two cores.
     - ``offset_mc`` bisects the DC input of both channels' front ends in single sample-and-compare
       runs. Faults aim at short benches. Every bench's time-out comes from its measured CPU time.
     - CPU table in the README; one whole CI run on a clean clone.
     - done; an earlier whole run overran the CI limit on a slower machine. With the model, the
       flow and 60 model_mc draws the whole CI takes 39 minutes and 259 CPU minutes on a
       clean clone
   * - R6
     - A 30 % slowing rule made the line at wide code 63 longer than the cycle, so the sampling edge could
       pass the next rising edge.
     - CK falling to PHI_S falling is at most 1.35 ns at the slow corners at wide code 63 and at least
       0.3 ns at fast_cold at code 0, with a coarse factor of 5 or 6.
     - ``delay_line`` prints ``insertion_ps`` and ``insertion_min_ps`` at every corner, held by the
       project's rows insertion_max and insertion_min.
     - met, 1102 ps and 331 ps
   * - R7
     - Kit flip-flops at 300 MHz need 0.35 to 0.6 mW, which the transistor-only power budget left out.
     - Budgets of 0.90 mW for the analog blocks and 0.50 mW for the logic from the flow. The
       specification's 1.5 mW power row bounds the whole ADC, which signoff holds as the goal
       ip_power_mw.
     - ``adc.power_mw``; ``logic_flow.power_mw`` and the goal ip_power_mw.
     - missed: the whole ADC takes 2.16 mW (0.895 analog, 1.27 routed logic) against 1.5 mW
       after twelve recorded steps (``runs/attempts/logic_power.md``)
   * - R8
     - The first corner set did not bracket the delay line's fastest and slowest inverters.
     - Corners typical, slow_cold, slow_hot and fast_cold, with a fine LSB of at least 0.45 ps at
       fast_cold.
     - ``delay_line`` and ``adc`` at all four corners; crossed corners outside CI.
     - four corners met; four crossings run once outside CI on each block's shortest bench
       (doc/corners.md)

Minor
-----

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 25 10

   * - ID
     - Failing case
     - Fix
     - Covered by
     - Status
   * - m1
     - Minimum-length StrongARM latch devices stall near threshold at slow_cold.
     - Latch devices longer than minimum.
     - comparator bench decision time at the slow corners.
     - open, about 1.4 ns against 0.6 ns
   * - m2
     - An NMOS varactor at a 0 V control line loads falling transitions almost alone.
     - Banks on the stage nodes that fall on the sampling edge, delays from CK falling to PHI_S falling.
     - ``delay_line`` at every corner.
     - done
   * - m3
     - Comparator and kT/C noise together cost 1.4 dB, not 1.0 dB.
     - Comparator noise budget 0.11 LSB.
     - ``model_mc`` noise from a .noise estimate.
     - not built yet
   * - m4
     - D and VALID from one edge race a reader that samples on VALID rising.
     - D and CHAN are stable while VALID is high and are read on VALID falling.
     - ``adc`` reads every word on VALID falling; the logic bench.
     - adc done; logic bench not built yet
   * - m5
     - An unbounded fitted gain absorbs a sign flip or a factor of two.
     - Gain and offset are printed. A negative gain, or one outside 0.75 to 1.25, is refused as garbled.
     - ``tests/test_linearity.py``.
     - done
   * - m6
     - The gap from a sampling edge to the other channel's DAC move was overstated.
     - Replaced by the insertion bound of R6.
     - ``delay_line`` ``insertion_ps``.
     - see R6
   * - m7
     - Half a wide LSB at slow_cold is up to 3 ps.
     - Skew budget restated at -73 dBc.
     - ``model_mc`` ``residual_skew_ps``.
     - -6.2 to +4.4 ps over 60 draws at slow_cold, about -66 dBc at worst; the loop ends on one of
       the two codes around the best one, and the sine fit also sees the channels' bandwidth
       difference
   * - m8
     - Gain match was credited to shared capacitors, but each channel has its own array.
     - About 0.1 % from each channel's own 128 units.
     - ``model_mc``: each draw's gains and DAC weights from its own channel run.
     - done; SFDR 53.5 to 73.7 dB over 60 draws, the worst where the two channels' MSB weights
       differ by 0.34 LSB
   * - m9
     - A true inter-channel sigma of 1.7 LSB reads above 2 LSB in 8 % of 30-draw estimates.
     - Untrimmed comparator offset budget 1.0 LSB per channel.
     - ``offset_mc``.
     - met, 1.66 LSB over 30 draws; channel 0's own sigma stays above its 1.0 LSB budget
   * - m10
     - Minimum-size MIM units give kT/C of 0.104 LSB at 85 C.
     - Units of at least 1.2 um.
     - sampler_cdac sizing.
     - done
   * - m11
     - After reset channel 1 strobes a code it never sampled.
     - VALID stays low for a channel until it has tracked once, so the first word is channel 0.
     - ``adc`` refuses a record whose first word is not channel 0; the logic reset test.
     - adc done; reset test not built yet
   * - m12
     - An unclamped code wraps, and a record paired one sample off drives the loop to an end code.
     - d is kept unrounded, the applied code is clamped, a record with an implied skew beyond the wide span
       is refused.
     - ``tests/test_calibration.py``: a skew beyond the wide span, a record paired one sample off
       and a refusal in the loop set no code; the code stays within 0..63 at both ends.
     - done
   * - m13
     - The coarse MSB bank moves its control line on every edge, so the 31 to 32 wide step can go
       negative.
     - Control lines driven in proportion to their bank and decoupled locally.
     - ``wide_monotonic`` at every corner.
     - met, smallest wide step 2.20 ps (fast_cold)

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 25 10

   * - ID
     - Failing case
     - Fix
     - Covered by
     - Status
   * - S1
     - Nothing budgets the comparator-to-logic path. At a slow corner with a 45 % low phase the decision
       reaches the logic late in the cycle, and a flow that assumes an early input shows false slack.
     - The flow constrains CMP0 and CMP1 with an input delay of the CK high phase at 53 % duty plus the
       comparator row's 1.2 ns, which the ``comparator_decision`` row holds at every corner.
     - ``logic_flow`` with that input delay; the model takes the capture 0.367 ns before CK rises.
     - met, setup slack 0.014 ns and hold slack 0.125 ns over the slow and fast Liberty
       with 5 % derate, no routing violation
   * - S2
     - The five delay-line rows and the model agreement row could pass on the schematic while the drawn
       line misses them.
     - delay_pair's own analog configuration holds all six rows on the extracted netlist at all four
       corners, and no release is cut while it is missing.
     - the delay_pair configuration (DRC, LVS, extraction, ``pair_wide_span``), and every bench that
       holds the pair simulates its extraction.
     - drawn; DRC clean, LVS matched, the delay rows met on the extraction at 4 corners; the model
       agreement row met, 0.42 to 1.32 ps
   * - S3
     - Bisecting the offset with alterparam reloads the circuit and can redraw the mismatch, so the
       result clusters round zero.
     - ``offset_mc`` changes its input source with ``alter`` and never reloads. ``skew_mc`` changes line
       1's code within one transient.
     - ``offset_mc`` prints ``repeat_ok``, which holds only while every run's operating-point supply
       current (the leakage of every device) matches the first run's within 0.1 %. The input moves it
       by 0.02 %, another draw by about 1 %. ``tests/test_offset.py`` covers a drifting draw.
     - done

Review of the first cut
-----------------------

A later reading of the landed first cut, against the specification, looked for faults that make a
row fail at a corner or under mismatch, or make silicon differ from the simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 25 10

   * - ID
     - Failing case
     - Fix
     - Covered by
     - Status
   * - D1
     - At slow_cold the comparator decides in about 1.4 ns, and 1.6 to 1.9 ns within half an LSB of
       threshold, against a CK low phase of 1.67 ns. An undecided comparator leaves the SR latch at the
       previous bit, so the logic stores a random bit near each threshold.
     - Three sizings of the StrongARM missed speed or offset (``runs/attempts/comparator.md``), so the
       comparator became a double-tail: a PMOS-input integrating stage and an NMOS-triggered latch with
       the whole supply. Budget: CK falling to CMP at VDD/2 within 1.2 ns for 0.5 LSB at every corner.
     - ``comparator`` bench (one channel's real sampler_cdac holding the sample on floating top
       plates) and its own row ``comparator_decision`` at 4 corners; ``model`` and ``model_mc`` carry
       the decision-time curve and the capture instant into the SNDR rows.
     - met at 4 corners, 0.416 ns (fast_cold) to 1.156 ns (slow_cold); near threshold 0.451 to 1.379 ns;
       its power, 0.075 mW a channel against 0.05 mW, is open (``runs/attempts/comparator_power.md``).
       The model times every decision of its own conversions and keeps the previous bit below
       0.01 to 0.10 LSB, which leaves model SNDR 47.95 to 48.49 dB at 4 corners and 47.09 to
       48.58 dB over 60 draws
   * - D2
     - CK's duty cycle is never measured, and at a 45 % high phase the DAC gets 0.715 ns against the
       0.736 ns it needs at slow_cold.
     - Duty cycle 50 +- 3 % at every corner and in every mismatch draw.
     - ``delay_line`` and ``skew_mc`` print ``duty_pct``, held by the rows ``duty_cycle`` (4 corners)
       and ``duty_cycle_mismatch`` (60 draws at slow_cold); tests of the measurement in
       ``tests/test_delay.py``.
     - met, 49.33 to 49.46 % at 4 corners and 48.32 to 50.47 % in 60 draws
   * - D3
     - Inter-channel offset 2.47 LSB against 2. The latch is about 80 % of the variance, and the top
       plates attenuate the signal to about 0.62.
     - More gain ahead of the latch at a smaller input capacitance, from D1's double-tail.
     - ``offset_sigma`` (locked, 30 draws at typical); ``offset_mc`` prints each channel's offset.
     - met, 1.66 LSB (channel sigmas 1.37 and 0.88 LSB, offsets to 0.125 LSB); channel 0 is above its
       1.0 LSB budget
   * - D4
     - Benches that can pass falsely: a comparator bench on driven replicas of the top plates, an adc
       stimulus that need not cross the major carries, and a trim step blamed on the shared
       attenuation.
     - The comparator bench holds the sample on the real array. The adc words sweep from the bottom
       rail over the top and back, and the bench prints the carries crossed. The trim step is measured
       against the channel's own sampled input in the same run.
     - ``comparator_decision``; ``adc_carries`` (64, 128 and 192 crossed at 4 corners);
       ``trim_step`` (0.45 to 0.55 LSB at 4 corners) on the sampler_cdac bench.
     - met at 4 corners; trim step 0.494 to 0.500 LSB
   * - D5
     - Receiver start-up from a supply ramp with the clock AC-coupled was never shown, and a whole-ADC
       start was seen stuck high.
     - The receiver alone starts from a 1 us ramp with 20 pF coupling, no shunt and no precharge. The
       stuck start was a slow one: the empty coupling capacitors hold the pair off until the bias
       divider has charged them to about 0.33 V, about 400 ns from a 100 ns ramp at slow_cold.
     - ``receiver_startup`` bench and its row (at most 500 ns at 4 corners).
     - met at 4 corners, 3.6 to 94 ns

Review of the built specification
----------------------------------

Once every locked row was met, one reviewer read the netlists, benches, model, flow and logic,
hunting what the benches cannot see, and found the analog and logic boundary benched lighter than
silicon with almost no timing margin left at slow_cold. The floorplan in the README now sets every
wire estimate, and each fix below is covered by a row or test in CI.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 25 10

   * - ID
     - Failing case
     - Fix
     - Covered by
     - Status
   * - E1
     - CMP is benched into one small inverter and 4 fF, while the routed logic puts 20 to 50 fF on it
       and the SR latch's 1.5 um PMOS drives it alone. With 30 fF more the 0.5 LSB decision at
       slow_cold takes 1.242 ns against 1.2 ns.
     - The comparator drives CMP through an output stage of its own (a 7/3 um push-pull from the SR
       latch's inputs, with the cross-coupled pair only holding the state). Every deck that holds a
       comparator loads CMP with the routed logic's capture gates and wire from the flow's SPEF and
       the floorplan's route (57.6 fF on CMP1, the heavier port). The flow's driving cell for CMP is
       an inv_4.
     - ``comparator_decision`` at 4 corners; ``comparator_decision_mismatch`` (10 draws at
       slow_cold, each around its own threshold); ``offset_sigma``; ``model`` and ``model_mc``
       through the decision curve.
     - decision met at 4 corners, 0.416 to 1.098 ns (8.5 % margin at slow_cold), 1.087 to
       1.111 ns over 10 draws; the offset row regressed to 2.12 LSB and is open
   * - E2
     - The cosimulated logic takes CMP at the CK edge through a 1 ps bridge, where the routed logic
       needs it 0.367 ns earlier, so a late decision counts as right in every transistor bench.
     - CMP0 and CMP1 enter d_cosim through their own bridge, delayed by ``capture_margin``, the
       margin that the flow's input delay leaves (one parameter in ``spice/conversion_control.sp``).
     - ``linearity`` and ``linearity_typical`` (adc, 4 corners); ``logic_cosim``.
     - met at 4 corners, 0.96 to 1.69 LSB
   * - E3
     - The DAC lines are timed into 10 fF and simulated with no wire, while each drives a switch
       driver up to 60 um away; 20 fF of route costs about 90 ps against 22 ps of settling margin
       and 14 ps of setup slack.
     - One floorplan sets the flow's set_load (each group's measured switch-driver input plus
       10.1 fF), the pins and ``orgel_skew.sp``'s route estimates. The DAC's group 6 to 4 drivers are
       resized. The flow times each Liberty against its own corner's logic_delay, which it had not
       done at the fast corner (0.44 ns against 0.25 ns), with an inverter clock tree.
     - ``logic_setup_slack``, ``logic_hold_slack``, ``logic_route``; ``dac_settling`` at 4 corners;
       ``adc`` at 4 corners.
     - met: setup slack 0.006 ns (fast) and 0.026 ns (slow), hold 0.124 ns, no violation;
       settling 637 ps at slow_cold (18 % margin)
   * - E4
     - The clock-path benches load PHI_S and PHI_B with an 8 um replica where the sampler has
       22 um and about 76 um of gate, and CK with one small inverter where the logic's clock root
       sits.
     - The delay_line, skew_mc, model_clock, model_jitter and model_lines benches load each clock
       driver with a replica of the sampler's gate area and wire, and CK with the routed inv_16 root
       and its route. The receiver's output stage (9/18 um) and the PHI_B driver (5/10 um) are sized
       for those loads.
     - ``wide_span``, ``fine_*``, ``insertion_max``, ``insertion_min``, ``duty_cycle`` (4 corners);
       ``skew_yield`` and ``duty_cycle_mismatch`` (60 draws); ``model_delay_agreement``.
     - met at 4 corners and 60 draws: insertion at most 1119 ps, duty 47.99 to 50.83 %, model
       agreement 0.16 to 0.69 ps
   * - E5
     - In draw mode the model gives both channels one tracking time constant and one noise figure,
       and its jitter follows channel 0's path only, so bandwidth mismatch is always zero.
     - Each channel's own .ac, .noise and clock path in every draw, on its own devices.
     - ``sndr`` (model_mc, 60 draws); a model test that unequal bandwidths move the apparent skew
       by tau0 - tau1, in both channel orders.
     - met, 48.02 to 48.41 dB on 60 draws in the CI run of 9d4352a, after three draws'
       .noise operating points had failed in the run of c0773d6
   * - E6
     - The calibration's step and range check use the input frequency that the caller supplies, so
       a 100 kHz input is refused as mispaired and a 0.3 MHz one wanders.
     - The step comes from the block's own lag-one correlation. A block with too little gradient
       is held with a message that names that cause; a cost beyond the wide span is refused as
       garbled or mispaired.
     - tests/test_calibration.py: 0.3 MHz and 24.95 MHz held, 10, 24.4 and 24.41 MHz converge from
       either sign, two and three tones and an AM carrier converge, zero input held, the
       specification's three tests.
     - done, 232 tests pass
   * - E7
     - Neither the receiver's input common-mode range nor its start-up time against the coupling
       capacitance is stated.
     - A bench of the receiver against its input common mode at 4 corners; the datasheet states the
       range and the start-up time from the divider's own figures.
     - ``receiver_common_mode`` (at most 0.78 VDD, 4 corners); the datasheet's Clock input section.
     - met, 0.325 to 0.425 VDD at 4 corners
   * - E8
     - The whole CI took 250 to 259 CPU minutes on one machine and 397 on another, far over what a
       2-core machine can run in 120 minutes.
     - The whole CI within 150 CPU minutes, with no row, corner or draw count cut.
     - The README's CPU table from one whole CI run on a clean clone.
     - missed: 265.6 and 255.8 CPU minutes for the whole CI of c0773d6 and 9d4352a on this
       machine against 150
   * - E9
     - The README and datasheet called the power row met on the analog blocks alone, though the
       logic draws from the same VDD.
     - Both state the whole ADC's power as that row.
     - ``ip_power_mw``
     - missed, 2.16 mW
