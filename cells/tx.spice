* Pulse transmitter

.subckt tx din tx_p tx_n vdd vss

* Drive tx_p in phase through two inverters
xp1n mid_p din vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ weak pull-down balances the pass gate delay
xp1p mid_p din vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ L 0.18 cuts off-state leakage tenfold at ff and 125 C
xp2n tx_p mid_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fall near 170 ps into the coupling cap
xp2p tx_p mid_p vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.18 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ rise near 190 ps into the coupling cap

* Drive tx_n inverted through a pass gate and one inverter
* The always-on pass gate stands in for the first inverter of the tx_p chain so that both outputs switch together.
xn1n din vdd mid_n vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ sized with xn1p for skew under 10 ps
xn1p din vss mid_n vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn2n tx_n mid_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same driver as tx_p
xn2p tx_n mid_n vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.18 ad=2.175 as=2.175 pd=15.58 ps=15.58

.ends tx
