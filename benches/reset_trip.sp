Power-on reset trips of the bias block
.include ../cells/link.spice

.param vdd=1.8 vdd_rx=1.8

* Bias block with the front end's loads
* The tail and DAC reference diodes, the input network behind vcm and the link's wire loads stand in for the front end.
xbias pd itail idac vcm rst ready vdd_rx vss_rx bias
xtail itail itail vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdac idac idac vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=28 l=2 ad=8.12 as=8.12 pd=56.58 ps=56.58
xinput_p vcm input vss_rx sky130_fd_pr__res_high_po w=0.69 l=8.8
xinput_n vcm input vss_rx sky130_fd_pr__res_high_po w=0.69 l=8.8
xcinput input vss_rx sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xwires tx_p tx_n out_p out_n itail idac vcm rst ready pd 0 vdd_rx vss_rx link_wires
ctx_p tx_p 0 1f
ctx_n tx_n 0 1f
cout_p out_p vss_rx 1f
cout_n out_n vss_rx 1f

* Ramp vdd_rx from 1.0 V to 1.98 V and back at 0.1 mV/ns
vvss_rx vss_rx 0 0
vvdd_rx vdd_rx vss_rx pwl(0 1.0 1u 1.0 10.8u 1.98 11.8u 1.98 21.6u 1.0)

* Release pd once the block has settled at 1.0 V
venable enable vss_rx pwl(0 1.0 200n 1.0 200.1n 0)
rpd pd enable 1k

.tran 1n 21.6u 0 5n
.save v(vdd_rx) v(pd) v(rst) v(ready) v(vcm) v(xbias.hold) v(xbias.tap) v(xbias.porunit) v(xbias.porwide) v(xbias.porbad)
.control
set wr_singlescale
set wr_vecnames
run
wrdata reset_trip.dat v(vdd_rx) v(pd) v(rst) v(ready) v(vcm) v(xbias.hold) v(xbias.tap) v(xbias.porunit) v(xbias.porwide) v(xbias.porbad)
.endc
.end
