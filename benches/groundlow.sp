* Ground-low power-up bench, vdd_rx ramped with vss_rx at -1 V
.include ../cells/link.spice

.param vdd=1.8 vdd_rx=1.8

* Supplies, with the receive ground 1 V below the substrate
vvdd vdd 0 {vdd}
vbuffer vbuf 0 {vdd}
vvss_rx vss_rx_source 0 -1
vvdd_rx vdd_rx_source vss_rx_source pwl(0 0 10u {vdd_rx})

* Feed the receive side through 10 Ohm on each rail
* The deep n-well diode starts 1 V forward-biased, where an ideal source would drive kiloamperes through its model.
rvss_rx vss_rx vss_rx_source 10
rvdd_rx vdd_rx vdd_rx_source 10

* Read the substrate current of the link
vsubstrate substrate 0 0

* Hold pd low, Din low and the nominal trim codes through 1 kOhm
* The trim pins follow the ramping supply, as pins tied in use would.
vlow low vss_rx 0
rpd pd low 1k
rr4 r4 low 1k
rr3 r3 vdd_rx 1k
rr2 r2 low 1k
rr1 r1 low 1k
rr0 r0 vdd_rx 1k
rf4 f4 low 1k
rf3 f3 vdd_rx 1k
rf2 f2 low 1k
rf1 f1 low 1k
rf0 f0 vdd_rx 1k
vpattern pattern 0 0
xbuf pattern 0 0 vbuf vbuf din sky130_fd_sc_hd__buf_2

xlink din dout pd r4 r3 r2 r1 r0 f4 f3 f2 f1 f0 vcm vcm vcm vdd substrate vdd_rx vss_rx link
cload dout vss_rx 100f

.tran 1n 12u 0 2n
.save v(dout) v(vss_rx) v(vdd_rx) i(vsubstrate)
.control
set wr_singlescale
set wr_vecnames
run
wrdata groundlow.dat v(dout,vss_rx) v(vdd_rx,vss_rx) v(vdd_rx) i(vsubstrate)
.endc
.end
