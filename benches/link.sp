* Link bench, PRBS-7 at 50 Mb/s
.include ../cells/link.spice
.include ../tests/cases/prbs7_50m.spice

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

* Take 5 ns steps while the latch holds and a breakpoint every 1 ns from pd release and around each Din edge
* After each breakpoint ngspice cuts the step to a tenth of the gap and regrows it, so a 1 ns grid steps at about
* 250 ps on average. It reads every edge within 0.05 ns of a 100 ps step at ss_cold, where a plain 250 ps step was
* 0.12 ns off.
.include ../tests/cases/link_grid.spice
rgrid grid 0 1meg
.tran 20p 2.8u 0 5n
.save v(din) v(dout) v(vss_rx) v(vdd) v(vdd_rx) v(xlink.in_p) v(xlink.in_n) v(xlink.out_p) v(xlink.out_n) v(xlink.xfe.xlatch_tail)
.control
set wr_singlescale
set wr_vecnames
run
wrdata link.dat v(din) v(dout,vss_rx) v(vdd) v(vdd_rx,vss_rx) v(xlink.in_p) v(xlink.in_n) v(xlink.out_p) v(xlink.out_n) v(xlink.xfe.xlatch_tail)
.endc
.end
