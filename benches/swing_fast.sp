* Fast ground swing bench, PRBS-7 at 50 Mb/s
.include ../cells/link.spice
.include ../tests/cases/prbs7_50m.spice

.param vdd=1.8 vdd_rx=1.8

* Supplies
vvdd vdd 0 {vdd}
* Swing the receive ground 1 V each way at 100 V/us from 300 ns
* The swing starts 100 ns after the data, because the vcm reservoir is still settling from its boost at 200 ns at ss_cold.
vvss_rx vss_rx 0 pwl(0 0 300n 0 310n 1 330n -1 350n 1 370n -1 390n 1 410n -1 430n 1 450n -1 470n 1 490n -1 
+ 510n 1 530n -1 550n 1 570n -1 590n 1 610n -1 630n 1 650n -1 670n 1 690n -1 710n 1 730n -1 750n 1 770n -1 
+ 790n 1 810n -1 830n 1 850n -1 870n 1 890n -1 910n 1 930n -1 950n 1 970n -1 990n 1 1010n -1 1030n 1 1050n -1 
+ 1070n 1 1090n -1 1110n 1 1130n -1 1150n 1 1170n -1 1190n 1 1210n -1 1230n 1 1250n -1 1270n 1 1290n -1 
+ 1310n 1 1330n -1 1350n 1 1370n -1 1390n 1 1410n -1 1430n 1 1450n -1 1470n 1 1490n -1 1510n 1 1530n -1 
+ 1550n 1 1570n -1 1590n 1 1610n -1 1630n 1 1650n -1 1670n 1 1690n -1 1710n 1 1730n -1 1750n 1 1770n -1 
+ 1790n 1 1810n -1 1830n 1 1850n -1 1870n 1 1890n -1 1910n 1 1930n -1 1950n 1 1970n -1 1990n 1 2010n -1 
+ 2030n 1 2050n -1 2070n 1 2090n -1 2110n 1 2130n -1 2150n 1 2170n -1 2190n 1 2210n -1 2230n 1 2250n -1 
+ 2270n 1 2290n -1 2310n 1 2330n -1 2350n 1 2370n -1 2390n 1 2410n -1 2430n 1 2450n -1 2470n 1 2490n -1 
+ 2510n 1 2530n -1 2550n 1 2570n -1 2590n 1 2610n -1 2630n 1 2650n -1 2670n 1 2690n -1 2710n 1 2730n -1 
+ 2750n 1 2770n -1 2790n 1)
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

.tran 20p 2.8u 0 100p
.save v(din) v(dout) v(vss_rx) v(vcm) v(vdd) v(vdd_rx) v(xlink.in_p) v(xlink.in_n) v(xlink.out_p) v(xlink.out_n) v(xlink.xfe.xlatch_tail)
.control
set wr_singlescale
set wr_vecnames
run
wrdata swing_fast.dat v(vcm,vss_rx) v(din) v(dout,vss_rx) v(vdd) v(vdd_rx,vss_rx) v(xlink.in_p) v(xlink.in_n) v(xlink.out_p) v(xlink.out_n) v(xlink.xfe.xlatch_tail)
.endc
.end
