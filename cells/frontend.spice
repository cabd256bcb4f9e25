* Receiver front end

.include preamp.spice
.include trimdac.spice

.subckt frontend tx_p tx_n in_p in_n vcm_p vcm_n vcm out_p out_n itail idac rst pd trim_rise[4] trim_rise[3] trim_rise[2] trim_rise[1] trim_rise[0] trim_fall[4] trim_fall[3] trim_fall[2] trim_fall[1] trim_fall[0] vdd_rx vss_rx vss

* Couple the pulses across the barrier
* Each capacitor is two units, drawn ABBA in a row, with the area and perimeter of the former single 6.9 um square.
xcouple_p0 in_p tx_p sky130_fd_pr__cap_mim_m3_1 w=4.82 l=4.82 $ 50 fF unit, bottom plate on the transmit side
xcouple_p1 in_p tx_p sky130_fd_pr__cap_mim_m3_1 w=4.82 l=4.82
xcouple_n0 in_n tx_n sky130_fd_pr__cap_mim_m3_1 w=4.82 l=4.82
xcouple_n1 in_n tx_n sky130_fd_pr__cap_mim_m3_1 w=4.82 l=4.82

* Load the inputs for a coupling ratio near 0.25
xload_p0 in_p vss_rx sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74 $ two 126 fF units with the gate make three times the coupling cap
xload_p1 in_p vss_rx sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xload_n0 in_n vss_rx sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xload_n1 in_n vss_rx sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74

* Bias the inputs and set the pulse decay
xbias_p in_p vcm_p vss_rx sky130_fd_pr__res_high_po w=0.69 l=8.8 $ 4.5 kOhm for a 1.75 ns decay
xbias_n in_n vcm_n vss_rx sky130_fd_pr__res_high_po w=0.69 l=8.8

* Take the tail reference
xtail_ref itail itail vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of the tail mirror
xtail_off itail pd vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the mirror off in power-down

* Take the trim reference
xdac_ref0 idac idac vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 27 units make the DAC unit 4 mV over R_T at 27 C
xdac_ref1 idac idac vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_ref2 idac idac vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_ref3 idac idac vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_ref4 idac idac vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_ref5 idac idac vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_ref6 idac idac vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_ref7 idac idac vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_ref8 idac idac vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_ref9 idac idac vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_ref10 idac idac vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_ref11 idac idac vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_ref12 idac idac vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_ref13 idac idac vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_ref14 idac idac vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_ref15 idac idac vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_ref16 idac idac vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_ref17 idac idac vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_ref18 idac idac vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_ref19 idac idac vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_ref20 idac idac vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_ref21 idac idac vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_ref22 idac idac vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_ref23 idac idac vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_ref24 idac idac vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_ref25 idac idac vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_ref26 idac idac vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_off idac pd vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Substrate ring on vss
* The ring ties no device, so in the extraction vss carries only the substrate's capacitance to the other nets.

* Latch the pulses
* The tail net carries the name that the extraction gives it, so the benches probe the same net on the schematic.
xlatch in_p in_n out_p out_n xlatch_tail itail hold_rise hold_fall rst pd vdd_rx vss_rx preamp

* Set the rising and falling thresholds
xtrim_rise hold_rise idac vcm itail pd trim_rise[4] trim_rise[3] trim_rise[2] trim_rise[1] trim_rise[0] vdd_rx vss_rx trimdac
xtrim_fall hold_fall idac vcm itail pd trim_fall[4] trim_fall[3] trim_fall[2] trim_fall[1] trim_fall[0] vdd_rx vss_rx trimdac

.ends frontend
