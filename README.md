# Capacitive data link

This hard macro carries a 50 Mb/s NRZ stream from the 1.8 V logic domain into a deep-n-well receive domain whose ground moves by up to 1 V either way at 5 V/us. It is built in SKY130 from hand-written SPICE. Each edge of Din is sent as a differential pulse through a pair of MIM capacitors, whose polarity a latching pre-amplifier holds until the next edge. Two current DACs set the latch's rising and falling thresholds from the trim pins. A Bazes post-amplifier restores CMOS levels on Dout, and a beta-multiplier bias with its own start-up, a power-on reset and a vcm buffer feeds the receiver.

```
 din --> tx ==tx_p/tx_n==||== in_p/in_n --> preamp latch + trim DACs --> Bazes post-amplifier --> dout
                         Cc        |                  ^                          ^
                              R to vcm_p/vcm_n        itail, idac, rst           ready, pd
                                                      bias: beta multiplier, start-up, power-on reset,
                                                            vcm buffer, ready <-- pd
```

The datasheet, doc/datasheet.rst, gives the pins, operating conditions, electrical characteristics over the five corners, the power-up and power-on reset, the trim procedure from the pins and the power-up order of the deep n-well. The specification asks for no logic, so the project has no logic bench, no OpenROAD flow and no logic fault. The enable gating is static transistor logic inside the bias block and the post-amplifier.

The project is judged by the sign-off command `signoff`, which it needs beside ngspice, Magic, Netgen, OpenVAF and the SKY130 kit. Only the last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that every check that failed is on the pending list, signoff/pending, where each row gives its figure and reason. The last whole run ended SIGNOFF PASS for the drawn front end and SIGNOFF OPEN for the link, so the link is not signed off.

## Results

Every figure below comes from `signoff run signoff/link.toml` in the whole CI run of commit 4c20909 (.ci/run in a fresh clone with the locked limits beside it), which ended SIGNOFF OPEN with 49 of 55 items of its spec check passed, the six missed ones on the pending list, and both planted faults caught. The link benches simulate the front end from its Magic extraction (capacitance only). The transmitter, the post-amplifier, the bias block and the kit's Din buffer (sky130_fd_sc_hd__buf_2) are simulated from their SPICE netlists, because only the front end is drawn. signoff's table labels every row "on the schematic" because of those blocks, whenever any block of a deck is simulated from SPICE; the notes of the same run name them, and the column "netlist" below says which figures simulated the extracted front end. The model rows compare the Verilog-A model with the same transistors at each corner. signoff writes the same table to build/signoff/link/spec/table.md, and doc/datasheet.rst gives min, typical and max of every row from the same run.

| row | limit | worst | where | bench | status, netlist |
|---|---|---|---|---|---|
| function_tt | 0 bits | 0 | tt | link | met, extracted |
| function | 0 bits | 0 | every corner | link | met, extracted |
| delay | 8 ns | 3.90 ns | ss_cold | link | met, extracted |
| pulse_width_distortion | 2 ns | 0.26 ns | ss_cold | link | met, extracted |
| ground_swing | 0 bits | 0 | every corner | swing | met, extracted |
| enable_time | 150 ns | 118.5 ns | ss_hot | enable | met, extracted |
| enable_quiet | 0 ns | 0 | every corner | enable | met, extracted |
| threshold_trimmed | 10 mV | 2.52 mV | tt, 20 seeds | trim | met, extracted |
| threshold_untrimmed (stretch, reported) | none | 1.72 to 15.48 mV; sigma 7.52 mV rising, 5.63 mV falling | tt, 20 seeds | trim | reported, extracted |
| supply_current | 400 uA | 376.2 uA | tt | supply | met, extracted |
| powerdown_current | 2 uA | 1.38 uA | ff_hot | powerdown | met, extracted |
| bias_loop | at least 3 dB | 8.79 dB | ss_cold | loop | met, bias block alone, schematic |
| bias_startup | 100 ns | 89.1 ns | ss_cold | startup | met, extracted |
| postamp_startup | 100 ns | 3.16 ns | ss_cold | startup | met, post-amplifier alone, schematic |
| rate_100mbps (stretch) | 0 bits | 0 | every corner | fast | met, extracted |
| model_delay | 15 % | 4.95 % | ff_hot | model | met, model against extracted transistors |
| model_record | 0 bits | 0 | every corner | model | met, model |
| threshold_trimmed_corners (own) | 10 mV | 6.94 mV (ss_cold; ss_hot 4.00, ff_hot 3.75, ff_cold 3.98) | 20 seeds trimmed at tt, read at the four other corners | trim | met, extracted |
| threshold_corners (own) | 10 mV | 3.00 mV | ss_cold | ramp | met, extracted |
| trim_step_rise, trim_step_fall (own) | 3.6 to 4.4 mV | 3.23 and 3.22 mV at ss_hot; 4.03, 3.67, 3.83 and 4.38 mV at tt, ss_cold, ff_hot and ff_cold | every corner, codes (2,2) and (26,26) | step | missed at ss_hot, extracted, pending |
| stress, stress_swing, stress_powerdown (own) | 1.98 V | 1.89 V | ff_hot | link, swing, powerdown | met, extracted |
| idle_delay (own) | 8 ns | 3.87 ns | ss_cold | idle | met, extracted |
| idle_pulse_width_distortion (own) | 2 ns | 0.20 ns | ss_cold | idle | met, extracted |
| enable_phase_time (own) | 150 ns | 120.1 ns | ss_hot | enable_phase | met, extracted |
| enable_phase_quiet (own) | 0 ns | 0 | ss_cold, ss_hot, ff_cold | enable_phase | met, extracted |
| enable_time_seeds (own) | 150 ns | 105.9 ns | ss_cold and ff_cold, 20 seeds each | enable_short | met, extracted |
| enable_quiet_seeds (own) | 0 ns | 0 | ss_cold and ff_cold, 20 seeds each | enable_short | met, extracted |
| function_seeds (own) | 0 bits | 0 | ss_hot and ss_cold, 10 seeds each | link | met, extracted |
| delay_seeds (own) | 8 ns | 4.70 ns | ss_cold | link | met, extracted |
| pulse_width_distortion_seeds (own) | 2 ns | 1.22 ns | ss_cold | link | met, extracted |
| function_seeds_trimmed, delay_seeds_trimmed, pulse_width_distortion_seeds_trimmed (own) | 0 bits, 8 ns, 2 ns | 0, 4.58 ns, 0.78 ns | 10 seeds at their trimmed codes, run at ss_hot and ss_cold | link_trimmed | met, extracted |
| enable_time_seeds_trimmed, enable_quiet_seeds_trimmed (own) | 150 ns, 0 ns | 104.9 ns, 0 | 20 seeds at their trimmed codes, run at ss_cold and ff_cold | enable_short_trimmed | met, extracted |
| enable_short_time_codes, enable_short_quiet_codes (own) | 150 ns, 0 ns | no value at (31,31) at tt, ss_cold, ff_cold, 184.3 ns at ff_hot; (0,0) and (2,2) at most 102.8 ns, 0 | every corner | enable_short_codes | missed, extracted, pending |
| enable_time_codes, enable_quiet_codes (own) | 150 ns, 0 ns | no value at (31,31); (0,0) and (2,2) 117.6 ns, 0 | ss_cold | enable_codes | missed, extracted, pending |
| enable_phase_time_codes, enable_phase_quiet_codes (own) | 150 ns, 0 ns | 122.9 ns, 0 | ss_hot | enable_phase_codes | met, extracted |
| hold_settling, hold_settling_time (stretch) | 1 mV, none | no value: the bench stops at codes (31,30) | ss_cold | hold | not measured, pending |
| reset_rising, reset_falling, reset_hysteresis (own) | at most 1.55 V, at least 1.30 V, 50 to 100 mV | 1.466 V, 1.343 V, 79.5 to 89.0 mV | every corner | reset_trip | met, bias block alone, schematic |
| reset_rising_seeds, reset_falling_seeds, reset_hysteresis_seeds (own) | as above | 1.502 V, 1.328 V, 78.5 to 93.4 mV | ss_cold and ff_hot, 20 seeds each | reset_trip | met, bias block alone, schematic |
| poweron_errors, poweron_quiet, poweron_recovery (own) | 0 bits, 0 ns, 150 ns | 0, 0, 47.7 ns | tt, ss_hot, ff_hot (1 us ramp, Din high) | poweron | met, extracted |
| poweron_slow_errors, poweron_slow_quiet, poweron_slow_recovery (own) | 0 bits, 0 ns, 150 ns | 0, 0, 27.6 ns | ss_cold, ff_cold (10 us ramp, Din low) | poweron | met, extracted |
| swing_fast_errors (stretch) | 0 bits | 0 | ss_cold, ff_hot | swing_fast | met, extracted |
| vcm_swing (own) | 50 mV | 44.1 mV | ss_cold | swing_fast | met, extracted |

The seed rows of the link and enable benches run at the nominal codes, before trim, and their twins at each seed's codes from the pins. The locked threshold_trimmed row names no corners, so signoff runs its 20 seeds at tt; each run trims its part once at 27 C, typical process, 1.8 V, as the tester does, and the own row threshold_trimmed_corners reads the same part at the four other corners. The trimmed error stays within the 7 mV that the plan aims at over those 20 seeds at all five corners (worst 6.94 mV at ss_cold). The untrimmed sigma at tt is 7.52 mV rising, over its 6 mV aim, and 5.63 mV falling, and the pending list holds it. Three of the 20 searches (samples 6, 17 and 20) found the hold-low gate closed at the 10 ns search step and ran again at 2 ns, and two of them (6 and 20) found it closed there too and ran again at 0.5 ns (design notes, The trim step fell short of 4 mV). The step rows stay missed at ss_hot after four recorded attempts, which the same section of the design notes gives.

Other runs outside CI. The crossings, the loaded runs and the seeds were made on the circuit of commit 9d8a9b8, before the holding path was resized for the 4 mV step, and have not been repeated on the present circuit:

- `make crossings` (doc/crossings.rst, generated; run in the clone of commit 9d8a9b8 with scripts/crossings.toml as committed after it, whose added link bench make crossings does not run): every figure of the 13 crossings is met or only reported, and the trimmed error over 20 seeds stays within 10 mV at every crossing, worst 8.62 mV at sf_cold and 7.94 mV at fs_hot, against 10.82 and 12.67 mV before the doubled tail and the start-up kick. The run took 242 CPU-minutes.

- `make loaded` with 15 fF more on each latch output, schematic (`python3 scripts/loaded.py --schematic --corners ss_cold,ss_hot`, and fs_cold through `--config scripts/crossings.toml`): link pulse-width distortion 0.11 ns at ss_cold, 0.08 ns at ss_hot and 0.10 ns at fs_cold (0.10, 0.07 and 0.08 ns plain), delay 3.75, 2.44 and 2.52 ns, 0 errors.
- `make seeds`, trim runs only (doc/seeds.rst, generated, read back with `python3 scripts/seeds.py --runs trim_ss_cold trim_ff_hot --reuse` after the first pass was stopped): over 200 seeds the trimmed error is 3.54 mV mean, 1.52 mV sigma and 7.66 mV worst at ss_cold, and 2.73, 1.05 and 5.31 mV at ff_hot; seed 85 gave no codes at either corner, because its search found the hold-low gate closed also at the 2 ns step, and it is on the pending list. The two runs took 194.9 and 173.9 CPU-minutes. The enable and link runs with 100 seeds at ss_cold did not run, for lack of machine time.
- The supply bench at the other corners on the present circuit (`signoff sim signoff/link.toml supply --corner ss_cold,ss_hot,ff_hot,ff_cold`, extracted): 236.8 uA at ss_cold, 327.8 uA at ss_hot, 604.7 uA at ff_hot and 496.1 uA at ff_cold. The specification sets the supply current at tt alone, where it is 376.2 uA; the doubled latch tail and the Bazes post-amplifier draw more at the fast corners and 1.98 V.

## Ports

| port | domain | use |
|---|---|---|
| din | vdd, vss | data in |
| dout | vdd_rx, vss_rx | data out, 100 fF |
| pd | vdd_rx, vss_rx | power-down, active high |
| trim_rise[4:0], trim_fall[4:0] | vdd_rx, vss_rx | threshold trim codes |
| vcm | vdd_rx, vss_rx | input common mode from the bias block |
| vcm_p, vcm_n | vdd_rx, vss_rx | bias ends of the input resistors; join both to vcm in normal use, drive them around vcm to trim |
| vdd, vss | transmit | 1.62 to 1.98 V, vss is the substrate |
| vdd_rx, vss_rx | receive | 1.62 to 1.98 V above vss_rx |

The receive supply must be up before the receive ground moves below the substrate, because the deep n-well sits at vdd_rx.

## Layout

The front end is drawn by layout/frontend.tcl in Magic from the kit's device generators, and `make layout` writes build/layout/frontend.gds. `make layout-png` draws doc/frontend_layout.png from it. The script places every device and draws every wire itself, with no placer or router. The coupling and load capacitors sit over the substrate on the left, each pair as two units a side in ABBA order with a ring of dummy units, and the tx_p and tx_n bottom plates face away from the receiver. Every receive device sits in the isolated p-well of the deep n-well on the right, whose n-well ring is tied to vdd_rx and tapped on all four sides. A p+ substrate ring tied to the vss port runs around the well and the capacitor arrays, so the extraction ties the substrate to vss. The tail row has dummies at its ends and the replica tails inside it, and the DAC arrays have dummies at their ends. Each net runs in metal 2 from its row to a metal 3 trunk at the left edge of the well, where the ports are labelled.

Device sizes are set at the top of the script and must follow cells/frontend.spice, cells/preamp.spice and cells/trimdac.spice. Keep out_p and out_n on the tracks nearest their rows and their devices near the trunks, because their wiring sets the pulse-width distortion at ss_cold.

![Front end layout](doc/frontend_layout.png)

`signoff run signoff/frontend.toml` judges the drawn block alone: both DRC decks, LVS against cells/frontend.spice, the input pulse row at tt, ss_cold and ff_hot, and the planted layout fault. Every bench of signoff/link.toml simulates the front end from its extraction.

In the closing CI run that run ended SIGNOFF PASS: both DRC decks clean, LVS matched, the planted input finger slip caught by LVS, and the input pulse at 691.4 mV at ss_cold (at least 400 mV, extracted). The whole drawn block covers 28,184 um2 (frontend.area_um2). The deep n-well is 120.06 um by 108.75 um, 13,057 um2, and its p-well 11,211 um2 with a perimeter of 488 um, which the well diodes in cells/link.spice take. The extraction gives out_p 32.7 fF and out_n 31.7 fF of wiring (design notes, The front end redrawn for the steering DAC). The layout script is about 930 lines, longer than the short script that the plan asks for; that stands on the pending list.

## Benches

| bench | stimulus | figures |
|---|---|---|
| link | PRBS-7 at 50 Mb/s from 200 ns, pd released at 20 ns | errors, delay_ns, pwd_ns, stress_v |
| swing | as link, with the receive ground swinging between -1 V and +1 V at 5 V/us | errors, stress_v |
| swing_fast | as link, with the receive ground swinging 1 V each way at 100 V/us from 300 ns | errors, vcm_mv |
| fast | as link at 100 Mb/s | errors |
| enable | command bench, one link a deck: pd high for 1 us, then released with Din low, 1010 started 20, 25, 30 and 35 ns later | first_edge_ns, early_high_ns |
| enable_short | one link, pd held for 1 us and released with Din low, 1010 started 20 ns later, 20 mismatch seeds at ss_cold and ff_cold | first_edge_ns, early_high_ns |
| enable_phase | command bench: a first run finds the release of rst, then one-link decks get Din rising edges placed 0.5, 1, 2, 4, 8 and 12 ns before it, followed by 1010 | first_edge_ns, early_high_ns |
| enable_codes, enable_short_codes, enable_phase_codes | the three enable benches at codes (0,0), (2,2) and (31,31) | the worst over the codes |
| link_trimmed, enable_short_trimmed | command benches: the sample's codes are searched once from the pins at 27 C, tt, 1.8 V, then the link runs at ss_hot and ss_cold (10 seeds) or is enabled at ss_cold and ff_cold (20 seeds) with them | the worse of the two corners |
| supply | 1010 at 50 Mb/s from 300 ns, averaged from 400 to 1400 ns | current_ua |
| powerdown | command bench, one link a deck: pd asserted after a short 1010 run, Din then high, low or toggling, averaged 1 to 2 us after pd | current_ua, stress_v |
| idle | Din low for 10 us, a 20 ns high bit, high for 10 us, a 20 ns low bit | delay_ns, pwd_ns |
| ramp | rising and falling ramps of 0.1 mV/ns through vcm_p and vcm_n at the nominal codes, read at the preamp inputs | rise_mv, fall_mv, error_mv |
| step | command bench: short ramps at the preamp inputs at codes (2,2) and (26,26), each about code x 4 mV, without mismatch | rise_step_mv, fall_step_mv |
| trim | command bench, 20 seeds at tt: the tester's procedure of the datasheet from the pins alone (1 kOhm and 50 pF sources, a 10 MOhm meter on vcm, 300 ns holds read from Dout, the far-end pre-step, the choice hold at 38 mV) at 27 C, tt, 1.8 V, then short ramps at the preamp inputs with the codes found, at tt and at the four other corners, and with the nominal codes at tt | codes, error_mv, untrimmed_error_mv, corners_error_mv |
| hold | four links at codes (0,1), (2,3), (10,11) and (31,30), rst released at 100 ns, the holding currents against their final values | shift_mv, settle_ns |
| loop | .ac of the beta multiplier with its loop broken at the gates of the K devices | bias_margin_db |
| startup | vdd_rx ramped over 10 us with pd low, pd held for 1 us and released, and the post-amplifier alone with its inputs at the preamp's output common mode through 10 kOhm | bias_ns, postamp_ns |
| reset_trip | the bias block with the front end's loads, pd released at 1.0 V, vdd_rx ramped to 1.98 V and back at 0.1 mV/ns | rising_v, falling_v, hysteresis_mv |
| poweron | both supplies ramped from zero with pd tied low (1 us with Din high at tt, ss_hot, ff_hot; 10 us with Din low at ss_cold, ff_cold), then vdd_rx dipped to 1.0 V and to just above the falling trip, 1010 throughout after Din's start | errors, early_high_ns, recovery_ns |
| model | command bench: ramps at the nominal codes and a block run of Din 1100 characterise the Verilog-A model, which then runs the first 40 bits of PRBS-7 beside the transistors and one period of PRBS-15 while the receive ground swings | delay_error_pct, prbs15_errors, record_seconds |

Every bench runs at tt, ss_cold, ss_hot, ff_hot and ff_cold, except where a row names fewer corners. Din comes from sky130_fd_sc_hd__buf_2 fed by a PWL with 100 ps edges, pd and the trim pins come through 1 kOhm, and Dout carries 100 fF. Every transient bench starts with pd asserted, except the supply-ramp cases of the startup and poweron benches, because an operating point with pd low leaves the latch and the hold-low gate in any state.

## Building and testing

You need the sign-off command `signoff`, with ngspice, OpenVAF, Magic, Netgen and the SKY130 kit under PDK_ROOT. The Makefile installs numpy and pytest for Python 3 if they are missing, and matplotlib for `make datasheet`. `signoff` judges every row, and only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, where each row gives its figure and reason.

| command | what it does |
|---|---|
| `make test` | the test command: runs the pytest tests, draws the front end, compiles the model, then `signoff run` whole on signoff/frontend.toml and signoff/link.toml |
| `make link` | runs the link bench at the typical corner and prints its figures |
| `make loaded` | runs the link and idle benches at the five corners, then again with 15 fF more on each latch output |
| `make crossings` | runs each block's shortest bench, and the trim bench with 20 seeds, at the crossings of the ranges and writes doc/crossings.rst |
| `make seeds` | runs the trim bench with 200 seeds at ss_cold and ff_hot and the enable and link benches with 100 seeds at ss_cold, and writes doc/seeds.rst |
| `make ci-time` | times one run of each bench and prints the CPU-minutes that a whole sign-off run would take, bench by bench |
| `make model` | compiles model/link.va with OpenVAF into build/model/link.osdi, which signoff loads |
| `make layout` | draws the front end in Magic and writes build/layout/frontend.gds |
| `make datasheet RUN_NAME="..."` | reads the records of a whole sign-off run (RUN, build/signoff unless given) and writes the figures and doc/datasheet_figures.rst for the datasheet, doc/datasheet.rst, without running signoff |

The PRBS sources in tests/cases/ are generated by scripts/patterns.py (`make patterns`).

## CI time

The last CI run, on commit 2f5e1bd (.ci/run in a fresh clone with the locked limits beside it, nothing else on the 8-core machine), ended SIGNOFF PASS for the front end and SIGNOFF OPEN for the link, with every figure equal to the run of commit 4c20909 that the Results give. `make test` took 2522 s of wall time and .ci/run 287.8 CPU-minutes of user and system time (282.6 user, 5.1 system), against 2095 s and 240.2 CPU-minutes for the same circuit and benches in the run of 4c20909, so the machine's speed varied by about a fifth between the two. Both runs miss the budgets of 30 minutes and 120 CPU-minutes, and the pending list holds that. In the run of 4c20909 `signoff run signoff/link.toml` took 1772 s on its rows and 228 s on the two planted faults. The step bench added five runs of about 13 s each, and the trim search's rerun at 0.5 ns about 70 s for each sample that needs it. The bench-by-bench table below is of the earlier run of commit 9d8a9b8.

The CI run of commit 9d8a9b8 (.ci/run in a fresh clone with the locked limits beside it, nothing else on the 8-core machine) took 1957 s of wall time for `make test` and 223.7 CPU-minutes of user and system time for .ci/run (219.4 user, 4.3 system). Both miss their budgets of 30 minutes and 120 CPU-minutes, and the pending list holds that. `signoff run signoff/frontend.toml` took about 1 minute, `signoff run signoff/link.toml` 1660 s on its rows and 200 s on the two planted faults (hysteresis_switch_on_pdb, caught by reset_hysteresis, and restore_pullup_long, caught by model_delay). The CPU of each bench in that run, read from the times of the files in each run folder (one ngspice thread a run, eight runs at a time):

| bench | runs | CPU a run (s) | CPU-minutes | plan's line (CPU-minutes) |
|---|---|---|---|---|
| link, link_trimmed | 25, 10 | 68.9, 149.5 | 28.7, 24.9 | 30 |
| trim | 20 | 104.6 | 34.9 | 25 |
| enable, enable_short, enable_phase, their codes and trimmed twins | 5, 40, 3, 1, 5, 1, 20 | 107.2, 17.0, 81.6, 226.5, 35.1, 283.3, 56.3 | 8.9, 11.3, 4.1, 3.8, 2.9, 4.7, 18.8 | 20 |
| powerdown | 2 | 105.9 | 3.5 | 5 |
| poweron, reset_trip | 5, 45 | 172.7, 4.0 | 14.4, 3.0 | 12 |
| swing, swing_fast | 5, 2 | 88.0, 203.5 | 7.3, 6.8 | 10 |
| model | 5 | 144.5 | 12.0 | 7 |
| fast, startup, idle, ramp, hold, supply, loop | 5, 5, 5, 5, 1, 1, 5 | 91.7, 86.0, 48.3, 28.4, 89.9, 73.7, 1.1 | 7.6, 7.2, 4.0, 2.4, 1.5, 1.2, 0.1 | 6 |
| faults | 2 | | about 3.3 (200 s, several runs at a time) | 5 |
| total of the benches | | | 214.1 | 120 |

The same benches ran about 20% faster in the whole run of commit 247420c on the same machine (58.1 s a link run against 68.9 s), so the machine's speed varies between runs. What sets the time is the extracted front end, with 519 devices and 1,233 capacitors in every link run, most of them in the trim DACs. `make ci-time` times one run of each bench and prints the estimate by the same lines.
