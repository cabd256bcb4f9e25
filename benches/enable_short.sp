* Short enable bench, one link released from power-down
.include ../cells/link.spice

.param vdd=1.8 vdd_rx=1.8

* Supplies
vvdd vdd 0 {vdd}
vvss_rx vss_rx 0 0
vvdd_rx vdd_rx vss_rx {vdd_rx}
vbuffer vbuf 0 {vdd}

* Hold power-down for 1 us, then release it with Din low
vlow low vss_rx 0
vhigh high vss_rx {vdd_rx}
venable enable vss_rx pwl(0 {vdd_rx} 1u {vdd_rx} 1.0001u 0)
rpd pd enable 1k

* Hold the nominal trim codes through 1 kOhm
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

* Start 1010 at 20 ns after release
vpattern1 pattern1 0 pulse(0 {vdd} 1.02u 100p 100p 19.9n 40n)
xbuf1 pattern1 0 0 vbuf vbuf din1 sky130_fd_sc_hd__buf_2

xlink1 din1 dout1 pd r4 r3 r2 r1 r0 f4 f3 f2 f1 f0 vcm1 vcm1 vcm1 vdd 0 vdd_rx vss_rx link
cload1 dout1 vss_rx 100f

* Step at 20 ns in power-down and at most 1 ns from the release, through a 2.5 ns breakpoint grid
.include ../tests/cases/enable_grid.spice
rgrid grid 0 1meg
.tran 20p 1.24u 0 20n
.save v(pd) v(vdd) v(vdd_rx) v(din1) v(dout1)
.control
set wr_singlescale
set wr_vecnames
run
wrdata enable_short.dat v(pd) v(vdd) v(vdd_rx) v(din1) v(dout1)
.endc
.end
