* Fast bench, PRBS-7 at 100 Mb/s
.include ../cells/link.spice
.include ../tests/cases/prbs7_100m.spice

.param vdd=1.8 vdd_rx=1.8

* Supplies
vvdd vdd 0 {vdd}
vvss_rx vss_rx 0 0
vvdd_rx vdd_rx vss_rx {vdd_rx}
vbuffer vbuf 0 {vdd}

* Drive Din from a standard cell
xbuf pattern 0 0 vbuf vbuf din sky130_fd_sc_hd__buf_2

* Enable at 20 ns and hold the nominal trim codes through 1 kOhm
* An operating point with pd low leaves the latch and the hold-low gate in any state, so the run starts powered down.
vlow low vss_rx 0
vhigh high vss_rx {vdd_rx}
venable enable vss_rx pwl(0 {vdd_rx} 20n {vdd_rx} 20.1n 0)
rpd pd enable 1k
rr4 r4 low 1k
rr3 r3 high 1k
rr2 r2 low 1k
rr1 r1 low 1k
rr0 r0 high 1k
rf4 f4 low 1k
rf3 f3 high 1k
rf2 f2 low 1k
rf1 f1 low 1k
rf0 f0 high 1k

xlink din dout pd r4 r3 r2 r1 r0 f4 f3 f2 f1 f0 vcm vcm vcm vdd 0 vdd_rx vss_rx link
cload dout vss_rx 100f

* The step follows the link bench, whose pattern this run repeats at twice the rate.
.tran 20p 1.6u 0 250p
.save v(din) v(dout) v(vss_rx) v(vdd) v(vdd_rx)
.control
set wr_singlescale
set wr_vecnames
run
wrdata fast.dat v(din) v(dout,vss_rx) v(vdd) v(vdd_rx,vss_rx)
.endc
.end
