Design review
=============

Each finding of the reviews of the plan is listed with its failing case, its severity, the fix and the test or run that covers it. R1 to R10 come from the first review, S1 to S5 from a second reading of the plan. Where the test or run belongs to a part not built yet, the row says so, and the part is on the pending list (signoff/pending).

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
     - own rows stress, stress_swing and stress_powerdown from the link, swing and powerdown benches at every corner; the supply crossings belong to make crossings, not built yet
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
     - short benches, trim by holds, a maximum step in every deck
     - CI time recorded in the README
   * - R8
     - low
     - the deep n-well is forward-biased when vss_rx is at -1 V during the vdd_rx ramp
     - power-up order stated in the README
     - crossing run in make crossings, not built yet
   * - R9
     - low
     - Din toggling in power-down adds about 1 uA a plate
     - Din held high in one copy and low in another, worse kept
     - powerdown bench, row powerdown_current
   * - R10
     - low
     - the trimmed threshold drifts over corners, so pulse rules set against 40 mV are wrong
     - pulse rule set against the largest threshold at any corner
     - ramp bench at every corner with the nominal codes (own row threshold_corners, see S2); the model's characterisation is not built yet
   * - S1
     - medium
     - after a long idle the Bazes self-bias node sits at a point that PRBS-7 never reaches, so the next edge can be late or its pulse short
     - none needed in the circuit; the case is measured
     - idle bench (10 us low, a 20 ns high bit, 10 us high, a 20 ns low bit), own rows idle_delay and idle_pulse_width_distortion at every corner
   * - S2
     - medium
     - the threshold is the DAC current over the input pair's gm, so a code trimmed at tt drifts beyond 10 mV at the other corners
     - not fixed yet; idac would have to track the input pair's gm over temperature
     - ramp bench, own row threshold_corners at every corner, pending with its figures
   * - S3
     - medium
     - rst holds the latch low, so the hold-low gate could open at once on release while an old pulse still flips the latch
     - rst is released about 10 ns before ready, and the gate opens only on a low reading after ready
     - enable bench at four phases; a run that places a Din edge just before the release of rst at each corner is not built yet (pending item enable_phase)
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
