* Capacitive link

.include tx.spice
.include frontend.spice
.include postamp.spice
.include bias.spice

.subckt link din dout pd trim_rise[4] trim_rise[3] trim_rise[2] trim_rise[1] trim_rise[0]
+ trim_fall[4] trim_fall[3] trim_fall[2] trim_fall[1] trim_fall[0] vcm vcm_p vcm_n vdd vss vdd_rx vss_rx

* Transmit side on the substrate
xtx din tx_p tx_n vdd vss tx

* Receive side in the deep n-well
xfe tx_p tx_n in_p in_n vcm_p vcm_n vcm out_p out_n itail idac rst pd
+ trim_rise[4] trim_rise[3] trim_rise[2] trim_rise[1] trim_rise[0]
+ trim_fall[4] trim_fall[3] trim_fall[2] trim_fall[1] trim_fall[0] vdd_rx vss_rx vss frontend
xpost out_p out_n dout pd ready vdd_rx vss_rx postamp
xbias pd itail idac vcm rst ready vdd_rx vss_rx bias

* Well diodes and wire loads
xwires tx_p tx_n out_p out_n itail idac vcm rst ready pd vss vdd_rx vss_rx link_wires
.ends link

* Top-level parasitics of the link
* The startup bench places the same loads around its own receivers, so they live in one subcircuit.
.subckt link_wires tx_p tx_n out_p out_n itail idac vcm rst ready pd vss vdd_rx vss_rx

* Well diodes
* Areas and perimeters are those of the drawn deep n-well (120.06 um by 108.75 um) and of its p-well.
* The extraction also holds Magic's linear estimate of both well capacitances, so the junction charge is counted twice, which overstates the ground swing's displacement current. The diodes stay for their leakage at 125 C.
xdnw vss vdd_rx sky130_fd_pr__model__parasitic__diode_ps2dn area=13057 perim=458
xpw vss_rx vdd_rx sky130_fd_pr__model__parasitic__diode_pw2dn area=11211 perim=488

* Estimated wire loads
* The front end's own wiring comes from its extraction, so only the routes between blocks are left here, about 2 fF for each 50 um route.
* The MIM bottom plate to substrate is kept at its 10 fF estimate on each transmit net, because the extraction finds only 3.5 fF there.
ctx_p tx_p vss 14f
ctx_n tx_n vss 14f
cout_p out_p vss_rx 2f
cout_n out_n vss_rx 2f
citail itail vss_rx 2f
cidac idac vss_rx 2f
cvcm vcm vss_rx 20f
crst rst vss_rx 2f
cready ready vss_rx 6f
cpd pd vss_rx 6f
.ends link_wires
