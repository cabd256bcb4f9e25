* Trim DAC and input-pair replica

.subckt trimdac hold unit vcm tail_bias pd bit[4] bit[3] bit[2] bit[1] bit[0] vdd_rx vss_rx

* Sink the code current
xsw0 switched bit[0] sink0 vss_rx sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ width follows the weight
xunit0_0 sink0 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of the reference diode
xsw1 switched bit[1] sink1 vss_rx sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xunit1_0 sink1 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit1_1 sink1 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2 switched bit[2] sink2 vss_rx sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xunit2_0 sink2 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit2_1 sink2 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit2_2 sink2 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit2_3 sink2 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw3 switched bit[3] sink3 vss_rx sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xunit3_0 sink3 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit3_1 sink3 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit3_2 sink3 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit3_3 sink3 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit3_4 sink3 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit3_5 sink3 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit3_6 sink3 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit3_7 sink3 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw4 switched bit[4] sink4 vss_rx sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xunit4_0 sink4 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_1 sink4 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_2 sink4 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_3 sink4 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_4 sink4 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_5 sink4 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_6 sink4 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_7 sink4 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_8 sink4 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_9 sink4 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_10 sink4 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_11 sink4 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_12 sink4 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_13 sink4 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_14 sink4 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_15 sink4 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Hold the unit drains near the reference diode's drain
* Without the cascode the switches follow vdd_rx, and the units' drain-voltage error moves V_T with the supply.
xcascode code vcm switched vss_rx sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate on vcm, wide and low threshold to put its source near the reference diode's drain

* Mirror the code current to both ends of R_T
xcodediode code code vdd_rx vdd_rx sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold keeps the DAC units near the reference diode's drain voltage
xcodesource gate_p code vdd_rx vdd_rx sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long against drain-voltage drift
xcodecopy fold code vdd_rx vdd_rx sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfolddiode fold fold vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfoldsink gate_n fold vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Centre R_T on vcm
* The source and the sink carry the same current, so only their mismatch reaches the shared vcm node.
xrt_p1 gate_p vcm vss_rx sky130_fd_pr__res_high_po w=0.69 l=62.0 $ core resistor unit, two in parallel make half of R_T
xrt_p2 gate_p vcm vss_rx sky130_fd_pr__res_high_po w=0.69 l=62.0
xrt_n1 vcm gate_n vss_rx sky130_fd_pr__res_high_po w=0.69 l=62.0
xrt_n2 vcm gate_n vss_rx sky130_fd_pr__res_high_po w=0.69 l=62.0

* Replicate the input pair at a third of its tail
xrep_p drain_p gate_p rtail vss_rx sky130_fd_pr__nfet_01v8 w=1.33 l=0.5 ad=0.3857 as=0.3857 pd=3.24 ps=3.24 $ input pair's current density and length
xrep_n drain_n gate_n rtail vss_rx sky130_fd_pr__nfet_01v8 w=1.33 l=0.5 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
xrtail rtail tail_bias vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one tail unit of the three in the latch

* Load the replica drains with diodes
xhead rload pd vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half the latch's head device, cut in power-down
xload_p drain_p drain_p rload vdd_rx sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_n drain_n drain_n rload vdd_rx sky130_fd_pr__pfet_01v8_lvt w=1.33 l=2 ad=0.3857 as=0.3857 pd=3.24 ps=3.24 $ low threshold as the latch diodes, long for the copy's accuracy

* Take the difference of the drain currents
xcopy_p diff drain_p rload vdd_rx sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcopy_n turn drain_n rload vdd_rx sky130_fd_pr__pfet_01v8_lvt w=1.33 l=2 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
xturndiode turn turn vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xturnsink diff turn vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiffdiode diff diff vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Scale the difference by the main tail over the replica tail
xhold0 hold diff vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three units, as the tails, wide to keep them saturated near the flip
xhold1 hold diff vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhold2 hold diff vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends trimdac
