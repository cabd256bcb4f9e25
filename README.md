# Capacitive data link

This hard macro carries a 50 Mb/s NRZ stream from the 1.8 V logic domain into a deep-n-well receive domain whose ground moves by up to 1 V either way at 5 V/us. It is built in SKY130 from hand-written SPICE. Each edge of Din is sent as a differential pulse through a pair of MIM capacitors, whose polarity a latching pre-amplifier holds until the next edge. A Bazes post-amplifier restores CMOS levels on Dout, and a beta-multiplier bias with its own start-up feeds the receiver.

```
 din --> tx ==tx_p/tx_n==||== in_p/in_n --> preamp latch + trim DACs --> Bazes post-amplifier --> dout
                         Cc        |                  ^                          ^
                              R to vcm_p/vcm_n        itail, idac, rst           ready, pd
                                                      bias: beta multiplier, start-up, vcm, ready <-- pd
```

The datasheet, doc/datasheet.rst, gives the pins, operating conditions, electrical characteristics over the five corners, the trim procedure and the power-up order. The specification asks for no logic, so the project has no logic bench, no OpenROAD flow and no logic fault. The enable gating is static transistor logic inside the bias block and the post-amplifier.

The project is judged by the sign-off command `signoff`, which it needs beside ngspice, Magic, Netgen, OpenVAF and the SKY130 kit. Only the last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that every check that failed is on the pending list, signoff/pending, where each row gives its figure and reason. The last whole run ended SIGNOFF PASS for the drawn front end and SIGNOFF OPEN for the link, so the link is not signed off.

## Results

Every figure below comes from `signoff run signoff/link.toml` in the whole CI run of commit 01ea377 (.ci/run in a fresh clone with the locked limits beside it). The link benches simulate the front end from its extraction (capacitance only) and the transmitter, post-amplifier and bias block from their schematics. The model rows compare the Verilog-A model with the same transistors at each corner. signoff writes the same table to build/signoff/link/spec/table.md, and doc/datasheet.rst gives min, typical and max of every row from the same run. The rows on the pending list (signoff/pending) are missed.

| row | limit | worst | where | bench | status |
|---|---|---|---|---|---|
| function_tt | 0 bits | 0 | tt | link | met, extracted |
| function | 0 bits | 0 | every corner | link | met, extracted |
| delay | 8 ns | 4.65 ns | ss_cold | link | met, extracted |
| pulse_width_distortion | 2 ns | 0.29 ns | ss_cold | link | met, extracted |
| ground_swing | 0 bits | 0 | every corner | swing | met, extracted |
| enable_time | 150 ns | 120.3 ns | ss_cold | enable | met, extracted |
| enable_quiet | 0 ns | 0 | every corner | enable | met, extracted |
| threshold_trimmed | 10 mV | 2.32 mV | tt, 20 seeds | trim | met, extracted |
| threshold_untrimmed (reported) | none | 3.3 to 27.1 mV | tt, 20 seeds | trim | reported, extracted |
| supply_current | 400 uA | 281.7 uA | tt | supply | met, extracted |
| powerdown_current | 2 uA | 1.08 uA | ff_hot | powerdown | met, extracted |
| bias_loop | at least 3 dB | 8.79 dB | ss_cold | loop | met, schematic (bias block alone) |
| bias_startup | 100 ns | 71.8 ns | ss_cold | startup | met, extracted |
| postamp_startup | 100 ns | 2.74 ns | ss_cold | startup | met, schematic (post-amplifier alone) |
| rate_100mbps (stretch) | 0 bits | 0 | every corner | fast | met, extracted |
| model_delay | 15 % | 3.19 % | tt | model | met, model against extracted transistors |
| model_record | 0 bits | 0 | every corner | model | met, model |
| threshold_trimmed_corners (own) | 10 mV | 9.53 mV | ss_cold, 80 seeds | trim | met, extracted |
| threshold_corners (own) | 10 mV | 3.03 mV | ff_cold | ramp | met, extracted |
| stress (own) | 1.98 V | 1.88 V | ff_cold | link | met, extracted |
| stress_swing (own) | 1.98 V | 1.88 V | ff_cold | swing | met, extracted |
| stress_powerdown (own) | 1.98 V | 1.88 V | ff_cold | powerdown | met, extracted |
| idle_delay (own) | 8 ns | 4.49 ns | ss_cold | idle | met, extracted |
| idle_pulse_width_distortion (own) | 2 ns | 0.60 ns | ss_cold | idle | met, extracted |
| enable_phase_time (own) | 150 ns | 113.6 ns | ss_hot | enable_phase | met, extracted |
| enable_phase_quiet (own) | 0 ns | 0 | every corner | enable_phase | met, extracted |
| enable_time_seeds (own) | 150 ns | 107.0 ns | ss_cold, 40 seeds | enable_short | met, extracted |
| enable_quiet_seeds (own) | 0 ns | 0 | 40 seeds | enable_short | met, extracted |
| function_seeds (own) | 0 bits | 1 bit | ss_cold, 1 of 20 runs | link | missed, extracted, pending |
| delay_seeds (own) | 8 ns | 5.82 ns | ss_cold | link | met, extracted |
| pulse_width_distortion_seeds (own) | 2 ns | 1.80 ns | ss_cold, 20 runs | link | met, extracted |

The seed rows run at the nominal codes, before trim. The locked threshold_trimmed row names no corners, so signoff runs its 20 seeds at tt alone. The own row threshold_trimmed_corners holds the same figure at the other four corners.

signoff labels every value of its table "on the schematic", even where the deck simulated the front end's extraction. The notes of the same run list the blocks simulated from their schematics (the transmitter, the post-amplifier and the bias block), and the front end is not among them.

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

The front end is drawn by layout/frontend.tcl in Magic from the kit's device generators, and `make layout` writes build/layout/frontend.gds. `make layout-png` draws doc/frontend_layout.png from it. The coupling and load capacitors sit over the substrate on the left, each pair as two units a side in ABBA order with a ring of dummy units, and the tx_p and tx_n bottom plates face away from the receiver. Every receive device sits in the isolated p-well of the deep n-well on the right, whose n-well ring is tied to vdd_rx and tapped on all four sides. Each net runs in metal 2 from its row to a metal 3 trunk at the left edge of the well, where the ports are labelled.

The rows of the well are placed from the top in this order:

| row | contents |
|---|---|
| input resistors | the two 4.5 kOhm bias resistors between dummies |
| latch loads | diodes, cross-coupled pair and the header in four fingers |
| input | the input pair nearest the trunks, then the replica pairs of the rising and the falling threshold |
| switches | steering pairs, reset and power-down devices |
| tail mirror | the three tail units and the reference, with a replica tail at each end |
| replica loads | code current mirrors, replica headers, loads and copies of both DACs |
| difference mirrors | fold, turn and difference mirrors and the three hold units of both DACs |
| R_T | four core resistor units per DAC, centred on vcm |
| DAC switches | the five binary-weighted switches of each DAC |
| DAC units | five rows of units spread around the 28 reference units |

Device sizes are set at the top of the script and must follow cells/frontend.spice, cells/preamp.spice and cells/trimdac.spice. Keep out_p and out_n on the tracks nearest their rows and their devices near the trunks, because their wiring sets the pulse-width distortion at ss_cold.

![Front end layout](doc/frontend_layout.png)

`signoff run signoff/frontend.toml` judges the drawn block alone: both DRC decks, LVS against cells/frontend.spice, the input pulse row at tt, ss_cold and ff_hot, and the planted layout fault. Every bench of signoff/link.toml simulates the front end from its extraction.

The drawn front end covers 84,339 um2 (frontend.area_um2 of `signoff run signoff/frontend.toml`), and that run passes both DRC decks, LVS, the input pulse row (649 mV at ss_cold, extracted) and the planted fault, which LVS catches. out_p carries 24.8 fF of drawn wiring and out_n 29.7 fF. The Results section gives every row with the front end simulated from this extraction.

## Benches

| bench | stimulus | figures |
|---|---|---|
| link | PRBS-7 at 50 Mb/s from 200 ns, pd released at 20 ns | errors, delay_ns, pwd_ns, stress_v |
| swing | as link, with the receive ground swinging between -1 V and +1 V at 5 V/us | errors, stress_v |
| fast | as link at 100 Mb/s | errors |
| enable | pd high for 1 us, then released with Din low, 1010 started 20, 25, 30 and 35 ns later in four copies | first_edge_ns, early_high_ns |
| supply | 1010 at 50 Mb/s from 300 ns, averaged from 400 to 1400 ns | current_ua |
| powerdown | pd asserted at 500 ns after a short 1010 run, Din then high, low or toggling in three copies, averaged 1 to 2 us after pd | current_ua, stress_v |
| idle | Din low for 10 us, a 20 ns high bit, high for 10 us, a 20 ns low bit | delay_ns, pwd_ns |
| enable_short | one link, pd held for 200 ns and released with Din low, 1010 started 20 ns later, 20 mismatch seeds at ss_cold and ff_cold | first_edge_ns, early_high_ns |
| enable_phase | command bench: a first run finds the release of rst, then six links get Din rising edges placed 0.5, 1, 2, 4, 8 and 12 ns before it, followed by 1010. rst falls 0.3 to 0.4 ns later in the six-link run, so the phases measured against each copy's own rst run from about 0.8 to 12.3 ns | first_edge_ns, early_high_ns |
| ramp | 0.1 mV/ns ramp of +-170 mV through vcm_p and vcm_n at the nominal codes | rise_mv, fall_mv, error_mv |
| trim | command bench at every corner, 20 mismatch seeds: a binary search of each code by holds at the target and ramps at the two last candidates, at 27 C, typical process and 1.8 V, then ramps at the corner with the codes found and with the nominal codes | error_mv, untrimmed_error_mv, both codes |
| loop | .ac of the beta multiplier with its loop broken at the gates of the K devices, taken from the bias subcircuit that is simulated | bias_margin_db |
| startup | vdd_rx ramped over 10 us with pd low, pd held for 1 us and released, and the post-amplifier alone with its inputs at the preamp's output common mode through 10 kOhm | bias_ns, postamp_ns |
| model | command bench: ramps at the nominal codes and a block run of Din 1100 characterise the Verilog-A model, which then runs the first 40 bits of PRBS-7 beside the transistors and one period of PRBS-15 while the receive ground swings | delay_error_pct, prbs15_errors, record_seconds |

Every bench runs at tt, ss_cold, ss_hot, ff_hot and ff_cold, except where a row names fewer corners. Din comes from sky130_fd_sc_hd__buf_2 fed by a PWL with 100 ps edges, pd and the trim pins come through 1 kOhm, and Dout carries 100 fF. Every transient bench starts with pd asserted, except the supply-ramp case of the startup bench, because an operating point with pd low leaves the latch and the hold-low gate in any state.

## Building and testing

You need the sign-off command `signoff`, with ngspice, OpenVAF and the SKY130 kit under PDK_ROOT. The Makefile installs numpy and pytest for Python 3 if they are missing, and matplotlib for `make datasheet`. `signoff` judges every row, and only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, where each row gives its figure and reason.

| command | what it does |
|---|---|
| `make link` | runs the link bench at the typical corner and prints its figures |
| `make loaded` | runs the link and idle benches at the five corners, then again with 15 fF more on each latch output |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges and writes doc/crossings.rst |
| `make model` | compiles model/link.va with OpenVAF into build/model/link.osdi, which signoff loads |
| `make layout` | draws the front end in Magic and writes build/layout/frontend.gds |
| `make test` | runs the pytest tests, draws the front end, compiles the model, then `signoff run` whole on signoff/frontend.toml and signoff/link.toml |
| `make datasheet RUN_NAME="..."` | reads the records of a whole sign-off run (RUN, build/signoff unless given) and writes the figures and doc/datasheet_figures.rst for the datasheet, doc/datasheet.rst, without running signoff |

The PRBS sources in tests/cases/ are generated by scripts/patterns.py (`make patterns`).

The last CI run (.ci/run in a fresh clone with the locked limits beside it, commit ba570fb) took 2002 s of wall time on 8 cores, over the 30 minute aim, with no other work on the machine. The runs of commits 01ea377 and 6ae612d before it ran the same benches and gave the same value in every row in 1464 s and 1630 s, which suggests that the spread is the machine's, and the CI time has no margin against it. `signoff run signoff/frontend.toml` ended SIGNOFF PASS, and `signoff run signoff/link.toml` spent 1745 s on its rows and 218 s on the two planted faults (sense_cap_to_ground, caught by bias_startup, and restore_pullup_long, caught by model_record) and ended SIGNOFF OPEN, with only function_seeds failing, which is on the pending list. The model's PRBS-15 record (32767 bits, 655 us at a 0.3 ns maximum step, under ground swing) took 21.0 to 22.1 s of CPU at each corner (model.record_seconds). The trim bench searches each seed's codes once a run and shares them between the corners. .ci/run prints its time as its last line.
