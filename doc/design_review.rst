Design review
=============

Each finding of the reviews of the plan is listed with its failing case, its severity, the fix and the test or run that covers it. R1 to R10 come from the first review, S1 to S5 from a second reading of the plan, and R11 to R15 from the review of the revised plan, which draws the front end and holds the trimmed threshold at every corner. Every test and run named below is built, and each runs in the whole CI run of the README's Results unless the row names a script outside CI.

.. list-table::
   :header-rows: 1

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - R1
     - high
     - ready rises while a pulse is still above threshold at the slow corners, so Dout is high early or late
     - ready waits for the core current (at about half its final value) and vcm (within about 10%) and a filter of about 5 ns, and is latched until pd; rst is released 10 to 19 ns before ready, and the hold-low gate opens only once the latch reads low
     - enable bench, Din started at four phases 5 ns apart, rows enable_time and enable_quiet at every corner
   * - R2
     - high
     - input device gate stress above 1.98 V at high supply and high passives
     - coupling ratio near 0.25, vcm from an open-loop replica of the input pair, pd pulls vcm and the preamp outputs low
     - own rows stress, stress_swing and stress_powerdown from the link, swing and powerdown benches at every corner; the supplies-crossed cases of make crossings (doc/crossings.rst)
   * - R3
     - medium
     - trim reads up to 4 mV of quantisation and the kickback after the flip, and a ramp with no flip keeps an old value
     - nearer of the two last codes, input read at 5% departure of the output, a ramp with no flip fails
     - tests of measure.threshold (known ramp, kickback after the flip, no flip fails), trim command bench, rows threshold_trimmed and threshold_untrimmed
   * - R4
     - medium
     - a strong-inversion beta multiplier leaves only 0.5 dB of loop margin
     - weak-inversion core, K of 8
     - loop bench, row bias_loop at every corner
   * - R5
     - medium
     - bias start-up timed from the end of the ramp gives a negative figure
     - time from when vdd_rx reaches its final value, zero if already settled, pd high for 1 us before release
     - test test_settling_is_zero_when_already_settled, startup bench, row bias_startup at every corner
   * - R6
     - medium
     - the Bazes self-bias node creeps for microseconds with the latch regenerated
     - post-amplifier start-up measured alone with its inputs at the preamp's output common mode
     - startup bench, row postamp_startup at every corner; delay after long runs in the idle bench (S1)
   * - R7
     - medium
     - CI over its time aim, and a deck without a maximum step
     - short benches, trim by holds, a maximum step in every deck, the model's PRBS-15 record at a 0.3 ns maximum step
     - CI time and the record's run time (model.record_seconds) in the README
   * - R8
     - low
     - the deep n-well is forward-biased when vss_rx is at -1 V during the vdd_rx ramp
     - power-up order stated in the README
     - the ground-low case of make crossings (groundlow bench, doc/crossings.rst)
   * - R9
     - low
     - Din toggling in power-down adds about 1 uA a plate
     - Din held high in one copy and low in another, worse kept
     - powerdown bench, row powerdown_current
   * - R10
     - low
     - the trimmed threshold drifts over corners, so pulse rules set against 40 mV are wrong
     - pulse rule set against the largest threshold at any corner
     - ramp bench at every corner with the nominal codes (own row threshold_corners, see S2 and R12); the model bench reads both thresholds at each corner for the model (rows model_delay and model_record)
   * - S1
     - medium
     - after a long idle the Bazes self-bias node sits at a point that PRBS-7 never reaches, so the next edge can be late or its pulse short
     - none needed in the circuit; the case is measured
     - idle bench (10 us low, a 20 ns high bit, 10 us high, a 20 ns low bit), own rows idle_delay and idle_pulse_width_distortion at every corner
   * - S2
     - medium
     - the threshold is the DAC current over the input pair's gm, so a code trimmed at tt drifts beyond 10 mV at the other corners
     - each threshold is set by a replica of the input pair across code x I_u x R_T (R11, R12)
     - ramp bench, own row threshold_corners at every corner
   * - S3
     - medium
     - rst holds the latch low, so the hold-low gate could open at once on release while an old pulse still flips the latch
     - rst is released about 10 ns before ready, and the gate opens only on a low reading after ready
     - enable bench at four phases; enable_phase command bench with Din rising 0.5 to 12 ns before the release of rst at each corner, own rows enable_phase_time and enable_phase_quiet
   * - S4
     - high
     - in the finished link nothing can apply the slow threshold ramp, so the part cannot be trimmed
     - the bias ends of the two input resistors are the link's pins vcm_p and vcm_n, joined to vcm in normal use
     - trim command bench and ramp bench, which reach the inputs only through vcm_p and vcm_n
   * - S5
     - medium
     - without pd the front end cannot pull its outputs low without a path from vdd_rx, and Din toggling in power-down overstresses the input pair
     - pd port on the front end, PMOS header in series with the load, output pull-downs kept
     - powerdown bench with Din toggling in one copy, own row stress_powerdown
   * - R11
     - high
     - replica gates on a tap of vdd_rx leave the replica tail about 40 mV at ss_cold and push the difference mirror out of saturation at ff_hot, and no tap ratio serves both
     - each replica's gates are centred on vcm through R_T, with an equal source and sink at its two ends so that only their mismatch reaches vcm; the replica's drains are loaded like the latch outputs and the difference is taken through copies of those loads
     - trim command bench at every corner (row threshold_trimmed); the operating-point table of the replica's headroom per corner in the design notes (section "Threshold over corners")
   * - R12
     - high
     - a trim code far from nominal meets the pair's compression and a supply-referenced V_T, which sum to 11.2 mV at the worst seed
     - one replica a threshold, so that the pair's transfer cancels at every code; I_u is a PTAT plus CTAT voltage over a resistor matched to R_T; the DAC units' drains are cascoded from vcm; the latch loads are low-threshold devices, so that the on-side input device stays saturated at ss_cold
     - row threshold_trimmed (20 seeds at every corner) and own row threshold_corners; the attempts table in the design notes
   * - R13
     - medium
     - a resistor string across vdd_rx with no switch draws about 5.5 uA at ff_hot in power-down
     - the CTAT branch and every replica head are cut by pd, and no new resistor sits across the supply
     - row powerdown_current
   * - R14
     - high
     - extraction loads the latch outputs at ss_cold, where the distortion was already 1.89 to 1.94 ns of 2 ns, and dropping all of the front end's wire loads would also drop the routes between blocks and the MIM bottom plate
     - the post-amplifier decides where its x and y outputs cross, which gave at most 0.44 ns on the schematic with 15 fF more on each latch output, before the latch loads became the low-threshold devices of the final threshold circuit; only the loads inside the front end left cells/link.spice, and the routes between blocks and the bottom-plate estimate stay
     - make loaded (recorded in the design notes, not rerun on the final threshold circuit); rows pulse_width_distortion and idle_pulse_width_distortion at ss_cold on the extracted front end, in the whole run of the README's Results
   * - R15
     - low
     - the untrimmed mismatch run at ss_cold misses the corner where the pulse is smallest together with the widest threshold and slowest latch
     - the 10-seed link run at the nominal codes goes to ss_hot and ss_cold
     - own rows function_seeds, delay_seeds and pulse_width_distortion_seeds of the link bench
