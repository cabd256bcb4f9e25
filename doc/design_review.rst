Design review
=============

Each finding of the plan's review is listed with its failing case, its severity, the fix and the test or run that covers it. Where that test or run is not built yet, the row says so, and the item is on the pending list.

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
     - ready waits for the bias current and vcm plus about 15 ns, rst is released about 10 ns before ready, and the hold-low gate opens only once the latch reads low
     - enable bench at four phases, rows enable_time and enable_quiet; not built yet
   * - R2
     - high
     - input device gate stress above 1.98 V at high supply and high passives
     - coupling ratio 0.22 to 0.3, vcm at least 0.6 V, pd pulls vcm and the preamp outputs low
     - own row stress from the link, swing and powerdown benches; not built yet
   * - R3
     - medium
     - trim reads up to 4 mV of quantisation and the kickback after the flip, and a ramp with no flip keeps an old value
     - nearer of the two last codes, input read at 5% departure of the output, a ramp with no flip fails
     - tests of measure.threshold (known ramp, kickback after the flip, no flip fails); rows threshold_trimmed and threshold_untrimmed not built yet
   * - R4
     - medium
     - a strong-inversion beta multiplier leaves only 0.5 dB of loop margin
     - weak-inversion core, K near 8
     - loop bench written, not yet in the configuration
   * - R5
     - medium
     - bias start-up timed from the end of the ramp gives a negative figure
     - time from when vdd_rx reaches its final value, zero if already settled
     - test test_settling_is_zero_when_already_settled; startup bench not built yet
   * - R6
     - medium
     - the Bazes self-bias node creeps for microseconds with the latch regenerated
     - post-amplifier start-up measured alone with its inputs at the preamp's output common mode
     - startup bench not built yet
   * - R7
     - medium
     - CI over its time aim, and a deck without a maximum step
     - short benches, a maximum step in every deck
     - CI time printed by .ci/run
   * - R8
     - low
     - the deep n-well is forward-biased when vss_rx is at -1 V during the vdd_rx ramp
     - power-up order stated in the README
     - crossing run in make crossings; not built yet
   * - R9
     - low
     - Din toggling in power-down adds about 1 uA a plate
     - Din held high in one run and low in another, worse kept
     - powerdown bench not built yet
   * - R10
     - low
     - the trimmed threshold drifts over corners, so pulse rules set against 40 mV are wrong
     - pulse rule set against the largest threshold at any corner
     - own row threshold_corners from the ramp bench; not built yet
