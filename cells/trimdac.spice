* Trim DAC and input-pair replica

.subckt trimdac hold unit vcm tail_bias pd bit[4] bit[3] bit[2] bit[1] bit[0] vdd_rx vss_rx

* Invert the code bits
xinvp0 bitb0 bit[0] vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for leakage in power-down
xinvn0 bitb0 bit[0] vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp1 bitb1 bit[1] vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn1 bitb1 bit[1] vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp2 bitb2 bit[2] vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn2 bitb2 bit[2] vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp3 bitb3 bit[3] vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn3 bitb3 bit[3] vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp4 bitb4 bit[4] vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn4 bitb4 bit[4] vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Source full scale into the top of R_T
* The fixed source carries 31 units at every code, so only its mismatch against the steered units reaches vcm.
xfull0 fullcasc0 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of the reference diode
xfullcascode0 fulldiode vcm fullcasc0 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same drain voltage as every steered unit
xfull1 fullcasc1 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfullcascode1 fulldiode vcm fullcasc1 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfull2 fullcasc2 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfullcascode2 fulldiode vcm fullcasc2 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfull3 fullcasc3 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfullcascode3 fulldiode vcm fullcasc3 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfull4 fullcasc4 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfullcascode4 fulldiode vcm fullcasc4 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfull5 fullcasc5 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfullcascode5 fulldiode vcm fullcasc5 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfull6 fullcasc6 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfullcascode6 fulldiode vcm fullcasc6 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfull7 fullcasc7 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfullcascode7 fulldiode vcm fullcasc7 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfull8 fullcasc8 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfullcascode8 fulldiode vcm fullcasc8 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfull9 fullcasc9 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfullcascode9 fulldiode vcm fullcasc9 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfull10 fullcasc10 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfullcascode10 fulldiode vcm fullcasc10 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfull11 fullcasc11 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfullcascode11 fulldiode vcm fullcasc11 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfull12 fullcasc12 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfullcascode12 fulldiode vcm fullcasc12 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfull13 fullcasc13 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfullcascode13 fulldiode vcm fullcasc13 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfull14 fullcasc14 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfullcascode14 fulldiode vcm fullcasc14 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfull15 fullcasc15 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfullcascode15 fulldiode vcm fullcasc15 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfull16 fullcasc16 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfullcascode16 fulldiode vcm fullcasc16 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfull17 fullcasc17 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfullcascode17 fulldiode vcm fullcasc17 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfull18 fullcasc18 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfullcascode18 fulldiode vcm fullcasc18 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfull19 fullcasc19 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfullcascode19 fulldiode vcm fullcasc19 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfull20 fullcasc20 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfullcascode20 fulldiode vcm fullcasc20 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfull21 fullcasc21 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfullcascode21 fulldiode vcm fullcasc21 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfull22 fullcasc22 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfullcascode22 fulldiode vcm fullcasc22 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfull23 fullcasc23 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfullcascode23 fulldiode vcm fullcasc23 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfull24 fullcasc24 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfullcascode24 fulldiode vcm fullcasc24 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfull25 fullcasc25 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfullcascode25 fulldiode vcm fullcasc25 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfull26 fullcasc26 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfullcascode26 fulldiode vcm fullcasc26 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfull27 fullcasc27 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfullcascode27 fulldiode vcm fullcasc27 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfull28 fullcasc28 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfullcascode28 fulldiode vcm fullcasc28 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfull29 fullcasc29 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfullcascode29 fulldiode vcm fullcasc29 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfull30 fullcasc30 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfullcascode30 fulldiode vcm fullcasc30 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfulldiode fulldiode fulldiode vdd_rx vdd_rx sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold for the cascode's headroom at ss_cold, l=2 so that its gate follows the units at start-up
xfullsource gate_p fulldiode vdd_rx vdd_rx sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ at l=4 the source lagged the units by some 100 ns after rst at ss_cold

* Steer each binary group to the bottom of R_T for a 1 and back to the top for a 0
* Every unit stays on, so the mirrors run at full scale at every code and no switch leakage enters the code current.
xunit0_0 cascode0 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcascode0_0 steer0 vcm cascode0 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one cascode a unit keeps the current density equal
xon0 gate_n bit[0] steer0 vss_rx sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold, its source sits near vcm
xoff0 gate_p bitb0 steer0 vss_rx sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit1_0 cascode1 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit1_1 cascode1 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcascode1_0 steer1 vcm cascode1 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcascode1_1 steer1 vcm cascode1 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xon1 gate_n bit[1] steer1 vss_rx sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff1 gate_p bitb1 steer1 vss_rx sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit2_0 cascode2 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit2_1 cascode2 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit2_2 cascode2 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit2_3 cascode2 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcascode2_0 steer2 vcm cascode2 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcascode2_1 steer2 vcm cascode2 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcascode2_2 steer2 vcm cascode2 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcascode2_3 steer2 vcm cascode2 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xon2 gate_n bit[2] steer2 vss_rx sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff2 gate_p bitb2 steer2 vss_rx sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit3_0 cascode3 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit3_1 cascode3 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit3_2 cascode3 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit3_3 cascode3 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit3_4 cascode3 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit3_5 cascode3 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit3_6 cascode3 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit3_7 cascode3 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcascode3_0 steer3 vcm cascode3 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcascode3_1 steer3 vcm cascode3 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcascode3_2 steer3 vcm cascode3 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcascode3_3 steer3 vcm cascode3 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcascode3_4 steer3 vcm cascode3 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcascode3_5 steer3 vcm cascode3 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcascode3_6 steer3 vcm cascode3 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcascode3_7 steer3 vcm cascode3 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xon3 gate_n bit[3] steer3 vss_rx sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff3 gate_p bitb3 steer3 vss_rx sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_0 cascode4 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_1 cascode4 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_2 cascode4 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_3 cascode4 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_4 cascode4 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_5 cascode4 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_6 cascode4 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_7 cascode4 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_8 cascode4 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_9 cascode4 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_10 cascode4 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_11 cascode4 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_12 cascode4 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_13 cascode4 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_14 cascode4 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_15 cascode4 unit vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcascode4_0 steer4 vcm cascode4 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcascode4_1 steer4 vcm cascode4 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcascode4_2 steer4 vcm cascode4 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcascode4_3 steer4 vcm cascode4 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcascode4_4 steer4 vcm cascode4 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcascode4_5 steer4 vcm cascode4 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcascode4_6 steer4 vcm cascode4 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcascode4_7 steer4 vcm cascode4 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcascode4_8 steer4 vcm cascode4 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcascode4_9 steer4 vcm cascode4 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcascode4_10 steer4 vcm cascode4 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcascode4_11 steer4 vcm cascode4 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcascode4_12 steer4 vcm cascode4 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcascode4_13 steer4 vcm cascode4 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcascode4_14 steer4 vcm cascode4 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcascode4_15 steer4 vcm cascode4 vss_rx sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xon4 gate_n bit[4] steer4 vss_rx sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff4 gate_p bitb4 steer4 vss_rx sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Centre R_T on vcm
xrt_p1 gate_p vcm vss_rx sky130_fd_pr__res_high_po w=0.69 l=62.0 $ core resistor unit, two in parallel make half of R_T
xrt_p2 gate_p vcm vss_rx sky130_fd_pr__res_high_po w=0.69 l=62.0
xrt_n1 vcm gate_n vss_rx sky130_fd_pr__res_high_po w=0.69 l=62.0
xrt_n2 vcm gate_n vss_rx sky130_fd_pr__res_high_po w=0.69 l=62.0

* Replicate the input pair at a third of its tail
xrep_p drain_p gate_p rtail vss_rx sky130_fd_pr__nfet_01v8 w=5.33 l=0.5 ad=1.5457 as=1.5457 pd=11.24 ps=11.24 $ input pair's current density and length
xrep_n drain_n gate_n rtail vss_rx sky130_fd_pr__nfet_01v8 w=5.33 l=0.5 ad=1.5457 as=1.5457 pd=11.24 ps=11.24
xrtail rtail tail_bias vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one tail unit of the three in the latch

* Subtract the n-side current at the p-side drain
* Only the smaller drain current is copied, so the mirror's error scales with it and not with the sum.
xhead rload pd vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cut in power-down
xload_n drain_n drain_n rload vdd_rx sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low overdrive, so the replica drains stay out of triode at 1.62 V and the top codes
xcopy_n drain_p drain_n rload vdd_rx sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdiffdiode drain_p drain_p rload vdd_rx sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ carries the difference alone

* Turn the difference round
xdiffcopy fold drain_p rload vdd_rx sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfolddiode fold fold vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=3.82 l=2 ad=1.1078 as=1.1078 pd=8.22 ps=8.22 $ 4.5% under a hold unit, because the latch flips on a few percent less imbalance than its holding current

* Scale the difference by the main tail over the replica tail
* Keep W/L at 2. Wider units stay saturated while V_T settles from above after the DAC kick, so at codes (31,31) the
* holding current exceeded the tail and the latch lost the first edge at ss_hot.
xhold0 hold fold vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three units, as the tails
xhold1 hold fold vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhold2 hold fold vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends trimdac
