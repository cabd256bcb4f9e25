* Post-amplifier

.subckt postamp out_p out_n dout pd ready vdd_rx vss_rx

* Invert power-down
xmpdp pdb pd vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for leakage
xmpdn pdb pd vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic

* Shift the inputs down for the PMOS pair
xmf1 vdd_rx out_p fp vss_rx sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ follower
xmf2 vdd_rx out_n fn vss_rx sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ follower
xmfs1 fp pdb vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fixed sink for fast fall
xmfs2 fn pdb vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fixed sink for fast fall

* Bazes core
xmpt1 sp selfbias vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short for low Vt
xmpt2 sp selfbias vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short for low Vt
xmpt3 sp selfbias vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short for low Vt
xmpt4 sp selfbias vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short for low Vt
xmpt5 sp selfbias vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short for low Vt
xmpt6 sp selfbias vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short for low Vt
xmpt7 sp selfbias vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short for low Vt
xmpt8 sp selfbias vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short for low Vt
xmph sp pd vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ floor current
xmp1 x fp sp vdd_rx sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input pair
xmp2 y fn sp vdd_rx sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input pair
xmn1 x out_p sn vss_rx sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input pair
xmn2 y out_n sn vss_rx sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input pair
xmnt1 sn selfbias nsw vss_rx sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for low Vt
xmnt2 sn selfbias nsw vss_rx sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for low Vt
xmns nsw pdb vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long cut-off
xr1 x selfbias vss_rx sky130_fd_pr__res_high_po w=0.35 l=8 $ common-mode sense
xr2 y selfbias vss_rx sky130_fd_pr__res_high_po w=0.35 l=8 $ common-mode sense
xmpu selfbias pdb vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge high

* Compare x with y
* x and y cross near the top of their swing, and x falls slowly below it behind the latch's rising output. An inverter on x alone then delayed rising edges by 1.7 ns more than falling ones at ss_cold, so the pair decides where x and y cross.
xmcx mx x tail2 vss_rx sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input pair
xmcy ob y tail2 vss_rx sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input pair
xmcm mx mx vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror
xmco ob mx vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror
xmct tail2 pdb vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 20 uA at tt

* Restore levels
xmhh vhead pd vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ header stacks the off pair
xmhp hi ob vhead vdd_rx sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trip near midpoint
xmhn hi ob vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ trip near midpoint
xmlp lo y vhead vdd_rx sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches x load
xmln lo y vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches x load

* Gate with enable
xmgp1 gated hi vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand
xmgp2 gated en vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand
xmgn1 gated hi gmid vss_rx sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, wide to pull the driver gate down fast
xmgn2 gmid en vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair

* Drive output
xmoh vdrive pd vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ header stacks the off driver
xmop dout gated vdrive vdd_rx sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the stacked width of the pull-down, to match rise and fall
xmon dout gated vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 100 fF load

* Hold dout low until ready and a low reading
xmep1 enb ready vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
xmep2 enb pdb vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
xmep3 ep lo vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic
xmep4 enb en ep vdd_rx sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic
xmen1 enb ready en1 vss_rx sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
xmen2 en1 pdb en2 vss_rx sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
xmen3 en2 lo vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
xmen4 en2 en vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
* en fell at a rising flip at ss, -40 C with low passives and closed the gate, so its pull-up is wider.
xmfp en enb vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ long for leakage
xmfn en enb vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic

.ends postamp
