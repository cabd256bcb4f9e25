Design review
=============

Each finding of the reviews of the plan is listed with its failing case, its severity, the fix and the test or run that covers it. R1 to R10 come from the first review, S1 to S5 from a second reading of the plan, R11 to R15 from the review of the revised plan, which draws the front end and holds the trimmed threshold at every corner, R16 to R29 from the review of the plan for margin and a safe start (threshold matching, the steering DAC, the power-on reset, the vcm buffer, the trim from the pins, the tight layout and the CI budget), and R30 from a run of the trim step. Every test and run named below is built, and each runs in the whole CI run of the README's Results unless the row names a script outside CI. Where a row's test is missed, the row says so and the pending list gives its figure.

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
     - Din toggling in power-down charges the coupling capacitors from vdd, several times the power-down current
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
     - make loaded, rerun on the final circuit at ss_cold, ss_hot and fs_cold (README, Results); rows pulse_width_distortion and idle_pulse_width_distortion at ss_cold on the extracted front end, in the whole run of the README's Results
   * - R15
     - low
     - the untrimmed mismatch run at ss_cold misses the corner where the pulse is smallest together with the widest threshold and slowest latch
     - the 10-seed link run at the nominal codes goes to ss_hot and ss_cold
     - own rows function_seeds, delay_seeds and pulse_width_distortion_seeds of the link bench
   * - R16
     - high
     - the trimmed threshold reaches 9.53 mV of 10 at ss_cold over 20 seeds and passes 10 mV on some of another 100 seeds at ff_hot, the nominal code reads 31.5 mV at fs, 125 C, and the untrimmed sigma is about 12 mV, set by the lvt latch loads and a difference current made of two large copies
     - input pair widened to w=16 with replicas of w=5.33, so the PMOS-born offset reaches the input through a larger transconductance; the replica copies only its n-side current, so the difference is no longer the small difference of two large copies; steering DAC with a full-scale bank
     - rows threshold_trimmed (tt) and threshold_trimmed_corners (the other four corners, read in the same runs), 20 seeds each; the trim bench at every crossing of make crossings with 20 seeds (doc/crossings.rst); make seeds with 200 seeds at ss_cold and ff_hot (doc/seeds.rst; one seed of 200 gave no codes, on the pending list)
   * - R17
     - high
     - seed 7 at ss_cold flips the latch high 35 ns after rst falls, because the trim DAC's code and difference mirrors settle some 200 ns after the core at a code-dependent rate
     - every DAC unit stays on and is steered to R_T or to the other end, and a fixed full-scale bank feeds R_T, so the mirrors run at full scale at every code and settle with the core
     - own rows function_seeds, delay_seeds, pulse_width_distortion_seeds, enable_time_seeds and enable_quiet_seeds, and their twins at each seed's trimmed codes (link_trimmed, enable_short_trimmed); the hold bench (stretch rows hold_settling and hold_settling_time), which stops at codes (31,30) and is on the pending list
   * - R18
     - high
     - both supplies ramped over 5 us with pd tied low leave st set and rst never asserted, and Dout stays high with Din low at ss, -40 C and fs, -40 C
     - power-on reset on vdd_rx inside the bias block, which holds the sequence and st in their power-down state below its trip and re-arms on any dip
     - poweron bench (1 us ramp with Din high at tt, ss_hot and ff_hot, 10 us ramp with Din low at ss_cold and ff_cold, a dip to 1.0 V and a dip to just above the falling trip), own rows poweron_errors, poweron_quiet, poweron_recovery and their slow twins
   * - R19
     - high
     - the trim and ramp benches read the latch outputs and set the falling state through rst, which a tester cannot see, and no tester source impedance was simulated
     - the trim bench runs the tester's procedure from the pins alone (1 kOhm and 50 pF sources, a meter on vcm, decisions read from Dout, the pre-step that sets the high state through Dout); the datasheet gives the same procedure
     - trim command bench (rows threshold_trimmed and threshold_trimmed_corners); the comparison of pin and preamp codes over 20 seeds at tt in the design notes (section Codes from the pins against codes from the preamp inputs)
   * - R20
     - medium
     - a 200 V/us ground swing at ss_cold with vdd_rx at 1.98 V loses 53 bits, because vcm's 25 kOhm output takes the inputs' common-mode current
     - vcm driven by a push-pull transconductance amplifier around the replica, with a 3.7 pF reservoir
     - swing_fast bench at 100 V/us, stretch row swing_fast_errors and own row vcm_swing at ss_cold and ff_hot; the 200 V/us case run once outside CI (design notes)
   * - R21
     - medium
     - the drawn well is 46,000 um2 around 844 um2 of diffusion, cells/link.spice assumes 10,800 um2, and the extraction leaves the substrate floating
     - well redrawn tight, a p+ substrate ring tied to vss around the well and the capacitors, a vss port on the front end, well diodes from the drawn areas
     - signoff/frontend.toml (DRC, LVS, frontend.area_um2); rows ground_swing and powerdown_current on the new extraction
   * - R22
     - low
     - the pending row on signoff's "on the schematic" label was not true: signoff writes it whenever any block of a deck, the kit's Din buffer included, is simulated from SPICE
     - row withdrawn; the README says which blocks are simulated from SPICE
     - README (Results)
   * - R23
     - medium
     - the trim bench shared each seed's search between the corners of a run through a file record
     - every run searches for itself, once, in one transient for both thresholds, and reads or runs the same part at the corners that its rows need
     - trim, link_trimmed and enable_short_trimmed command benches; CI time in the README
   * - R24
     - medium
     - CI took 185 CPU-minutes on 8 cores, 95 of the 120 that a 2-core machine would allow before any new bench
     - coarser maximum steps where the deck only holds a level, breakpoint grids at Din's edges, single-link decks in place of several links, a planted bias fault on a 5 s bench
     - CPU time of each bench and of .ci/run in the README; the budget is still missed and stands on the pending list
   * - R25
     - high
     - a release that waits for the holding currents never fires at code 0, and the code mirror settles at a code-dependent rate
     - steering DAC (R17); rst released on the core and vcm detectors plus a fixed delay; settled means each threshold within 1 mV of its final value
     - enable_codes, enable_short_codes and enable_phase_codes at codes (0,0), (2,2) and (31,31), with their own rows, of which those at (31,31) are missed and on the pending list; the hold bench, whose measurement test takes a final holding current of zero as settled
   * - R26
     - high
     - a tester's ramp through 1 kOhm and 50 pF lags the inputs by about 5 mV, so the nearer-code rule always keeps the lower code
     - every decision is a DC hold of 300 ns, six source time constants, and a hold at 38 mV chooses between the two last codes
     - measurement test of the choice (ramp readings of 38.5 and 42.45 mV with a 5.6 mV lag choose the upper code); trim bench; the pin and preamp codes compared over 20 seeds at tt
   * - R27
     - high
     - a cross-coupled ratio below 1.15 or standard-threshold latch loads bring back the pulse loss and distortion at ss_cold
     - ratio kept at 1.15, lvt loads kept at l=0.5, the offset reduced through the input pair; at least 50 mV of Vds - Vdsat on the on-side input device at ss_cold and fs_cold
     - make loaded with 15 fF more on each latch output at ss_cold, ss_hot and fs_cold (README, Results); the operating-point table of the input devices in the design notes
   * - R28
     - medium
     - a reset bounded only by 1.2 to 1.5 V can fail to release at 1.62 V or release 0.4 V below any verified supply, and a dip to 1.0 V always costs bits
     - rising trip at most 1.55 V, falling trip at or above the 1.30 V working floor found by a slow ramp at ss_cold and fs_cold, hysteresis 50 to 100 mV; the dip judged by recovery and by errors after the first correct edge
     - reset_trip bench (rows reset_rising, reset_falling, reset_hysteresis at every corner and their seed rows, 20 seeds at ss_cold and ff_hot); poweron bench
   * - R29
     - medium
     - the 120 CPU-minute budget was already exceeded, and the new benches add 35 to 110 more
     - a CPU line for each bench, the search cut to short holds in one transient, the power-on deck at one link
     - make ci-time (scripts/ci_time.py) and the CPU time of .ci/run in the README; still missed, on the pending list
   * - R30
     - medium
     - one code moved the threshold 2.1 to 3.6 mV, not 4 mV
     - wider difference mirror, 27 reference units, fold diode narrowed
     - step bench, rows trim_step_rise and trim_step_fall, still missed at ss_hot
