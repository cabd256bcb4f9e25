* Latching preamplifier

.subckt preamp in_p in_n out_p out_n tail tail_bias hold_rise hold_fall rst pd vdd_rx vss_rx

* Steer the tail current with the input pair
xin_p out_n in_p tail vss_rx sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide for gm near weak inversion, the trim replica copies it at a third of the width
xin_n out_p in_n tail vss_rx sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Mirror the tail from the itail reference three times
xtail0 tail tail_bias vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of the reference diode
xtail1 tail tail_bias vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail2 tail tail_bias vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Cut the load from vdd_rx in power-down
xhead load pd vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide to keep the load node near vdd_rx, L 0.5 for leakage in power-down

* Load with diodes and a stronger cross-coupled pair
* The cross-coupled devices are 1.15 times the diodes. At 1.1 the latch regenerates too slowly at ss_cold and loses a pulse.
* Keep L at 0.5. At l=0.75 the nominal code drifts half as far at fs, 125 C, but 15 fF more on each output then gives 5.9 ns of pulse-width distortion at ss_cold.
xdiode_p out_p out_p load vdd_rx sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold lifts the low output, so the on-side input device stays saturated at ss_cold
xdiode_n out_n out_n load vdd_rx sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcross_p out_p out_n load vdd_rx sky130_fd_pr__pfet_01v8_lvt w=2.3 l=0.5 ad=0.667 as=0.667 pd=5.18 ps=5.18
xcross_n out_n out_p load vdd_rx sky130_fd_pr__pfet_01v8_lvt w=2.3 l=0.5 ad=0.667 as=0.667 pd=5.18 ps=5.18

* Steer the rise trim current onto out_p in the low state
* The low output sits a PMOS gate drop below vdd_rx, too high to cut off a single holding device, so each trim current is steered by a pair and dumped into the load node in the other state.
xhold_low out_p out_n hold_rise vss_rx sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide and low threshold, so hold_rise stays up while out_n sags before the flip
xdump_rise load out_p hold_rise vss_rx sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Steer the fall trim current onto out_n in the high state
xhold_high out_n out_p hold_fall vss_rx sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdump_fall load out_n hold_fall vss_rx sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Force the low state on reset
xreset out_p rst vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Pull both outputs down in power-down
xoff_p out_p pd vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 0.5 for leakage
xoff_n out_n pd vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends preamp
