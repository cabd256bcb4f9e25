* The cells of bench link
* frontend, extracted by Magic
.subckt frontend tx_p tx_n out_p out_n vdd_rx vss_rx
X0 out_p tx_p vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=0.5
C0 out_p vss_rx 1f
.ends
* tx
.subckt tx din tx_p tx_n vdd vss
.ends tx
* postamp
.subckt postamp out_p out_n dout pd ready vdd_rx vss_rx
.ends postamp
* bias
.subckt bias pd itail idac vcm rst ready vdd_rx vss_rx
.ends bias
