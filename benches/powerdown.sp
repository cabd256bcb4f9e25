* Power-down bench, Din high, low and toggling after pd
.include ../cells/link.spice

.param vdd=1.8 vdd_rx=1.8

* Supplies, one pair a measured copy
vvdd_high vdd_high 0 {vdd}
vvdd_low vdd_low 0 {vdd}
vvdd vdd 0 {vdd}
vvss_rx vss_rx 0 0
vvdd_rx_high vdd_rx_high vss_rx {vdd_rx}
vvdd_rx_low vdd_rx_low vss_rx {vdd_rx}
vvdd_rx vdd_rx vss_rx {vdd_rx}
vbuffer vbuf 0 {vdd}

* Enable at 20 ns, power down again at 500 ns
vlow low vss_rx 0
vhigh high vss_rx {vdd_rx}
venable enable vss_rx pwl(0 {vdd_rx} 20n {vdd_rx} 20.1n 0 500n 0 500.1n {vdd_rx})
rpd pd enable 1k

* Hold the nominal trim codes through 1 kOhm
rr4 r4 low 1k
rr3 r3 high 1k
rr2 r2 low 1k
rr1 r1 high 1k
rr0 r0 low 1k
rf4 f4 low 1k
rf3 f3 high 1k
rf2 f2 low 1k
rf1 f1 high 1k
rf0 f0 low 1k

* Run 1010 from 300 ns, then leave Din high, low or toggling
vpattern_high pattern_high 0 pwl(0 0 300n 0 300.1n {vdd} 320n {vdd} 320.1n 0 340n 0 340.1n {vdd} 360n {vdd} 360.1n 0
+ 380n 0 380.1n {vdd} 400n {vdd} 400.1n 0 420n 0 420.1n {vdd})
vpattern_low pattern_low 0 pwl(0 0 300n 0 300.1n {vdd} 320n {vdd} 320.1n 0 340n 0 340.1n {vdd} 360n {vdd} 360.1n 0
+ 380n 0 380.1n {vdd} 400n {vdd} 400.1n 0)
vpattern_toggling pattern_toggling 0 pulse(0 {vdd} 300n 100p 100p 19.9n 40n)
xbuf_high pattern_high 0 0 vbuf vbuf din_high sky130_fd_sc_hd__buf_2
xbuf_low pattern_low 0 0 vbuf vbuf din_low sky130_fd_sc_hd__buf_2
xbuf_toggling pattern_toggling 0 0 vbuf vbuf din_toggling sky130_fd_sc_hd__buf_2

xhigh din_high dout_high pd r4 r3 r2 r1 r0 f4 f3 f2 f1 f0 vcm_high vcm_high vcm_high vdd_high 0 vdd_rx_high vss_rx link
xlow din_low dout_low pd r4 r3 r2 r1 r0 f4 f3 f2 f1 f0 vcm_low vcm_low vcm_low vdd_low 0 vdd_rx_low vss_rx link
xtoggling din_toggling dout_toggling pd r4 r3 r2 r1 r0 f4 f3 f2 f1 f0 vcm_toggling vcm_toggling vcm_toggling vdd 0 vdd_rx vss_rx link
cload_high dout_high vss_rx 100f
cload_low dout_low vss_rx 100f
cload_toggling dout_toggling vss_rx 100f

* A 1 ns maximum step moves the current by less than 0.1 nA and the stress by about 1 mV against 200 ps.
.tran 20p 2.6u 0 1n
.save v(pd) v(vdd_rx) i(vvdd_high) i(vvdd_rx_high) i(vvdd_low) i(vvdd_rx_low)
+ v(xhigh.in_p) v(xhigh.in_n) v(xhigh.out_p) v(xhigh.out_n) v(xhigh.xfe.xlatch_tail)
+ v(xlow.in_p) v(xlow.in_n) v(xlow.out_p) v(xlow.out_n) v(xlow.xfe.xlatch_tail)
+ v(xtoggling.in_p) v(xtoggling.in_n) v(xtoggling.out_p) v(xtoggling.out_n) v(xtoggling.xfe.xlatch_tail)
.control
set wr_singlescale
set wr_vecnames
run
wrdata powerdown.dat v(pd) v(vdd_rx) i(vvdd_high) i(vvdd_rx_high) i(vvdd_low) i(vvdd_rx_low)
+ v(xhigh.in_p) v(xhigh.in_n) v(xhigh.out_p) v(xhigh.out_n) v(xhigh.xfe.xlatch_tail)
+ v(xlow.in_p) v(xlow.in_n) v(xlow.out_p) v(xlow.out_n) v(xlow.xfe.xlatch_tail)
+ v(xtoggling.in_p) v(xtoggling.in_n) v(xtoggling.out_p) v(xtoggling.out_n) v(xtoggling.xfe.xlatch_tail)
.endc
.end
