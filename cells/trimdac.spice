* Trim current DAC

.subckt trimdac out bias bit[4] bit[3] bit[2] bit[1] bit[0] vss_rx

* Switch bit 0 with 1 unit sink
xsw0 out bit[0] sink0 vss_rx sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ width follows the weight
xunit0_0 sink0 bias vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long unit for matching and low leakage

* Switch bit 1 with 2 unit sinks
xsw1 out bit[1] sink1 vss_rx sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xunit1_0 sink1 bias vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit1_1 sink1 bias vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Switch bit 2 with 4 unit sinks
xsw2 out bit[2] sink2 vss_rx sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xunit2_0 sink2 bias vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit2_1 sink2 bias vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit2_2 sink2 bias vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit2_3 sink2 bias vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Switch bit 3 with 8 unit sinks
xsw3 out bit[3] sink3 vss_rx sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xunit3_0 sink3 bias vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit3_1 sink3 bias vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit3_2 sink3 bias vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit3_3 sink3 bias vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit3_4 sink3 bias vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit3_5 sink3 bias vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit3_6 sink3 bias vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit3_7 sink3 bias vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Switch bit 4 with 16 unit sinks
xsw4 out bit[4] sink4 vss_rx sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xunit4_0 sink4 bias vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_1 sink4 bias vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_2 sink4 bias vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_3 sink4 bias vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_4 sink4 bias vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_5 sink4 bias vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_6 sink4 bias vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_7 sink4 bias vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_8 sink4 bias vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_9 sink4 bias vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_10 sink4 bias vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_11 sink4 bias vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_12 sink4 bias vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_13 sink4 bias vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_14 sink4 bias vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_15 sink4 bias vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends trimdac
