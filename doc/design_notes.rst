Design notes
============

Each design failure met while joining and simulating the link is kept here with its cause and its fix. Figures are from the schematic, in the run named.

The first edge was lost at ss_cold
----------------------------------

The link bench first held pd low from time zero. At ss_cold the operating point left the latch high and the hold-low gate open, so the first Din rising edge at 200 ns found the latch already high and Dout gave no edge (1 bit error). The operating point has no power-down history, and the latch and the gate are bistable, so any state can come out of it. Every bench now starts with pd asserted and releases it, which is how the part is used.

ready dropped at the first Din edge
-----------------------------------

With pd released at 20 ns, the link bench at tt gave 6 bit errors. The settled detectors of the bias block were continuous. The vcm generator was still ringing when ready rose, so the vcm detector went bad again at about 212 ns, rst was asserted, ready fell, and the first bits were lost. The settled state is now latched in the bias block until pd, so a later disturbance of a detector cannot reset a running link (0 errors at tt after the change).

The threshold reader took the wrong held level
----------------------------------------------

The latch output moves with the input well before the flip, by more than 5% of its swing. A reader that takes the held level at the start of the ramp therefore read -27 mV for a threshold of +40 mV. The held level is now taken 20 ns (2 mV of ramp) before the middle of the output step, and the input is read where the output first leaves that level by 5%. A test with a drifting output covers the case.

The trim hold flipped the latch at release
------------------------------------------

Holding the target input while rst was released flipped the latch at inputs as low as 30 mV, because the latch is not yet at its DC threshold at release. A hold now lets rst set the state with the input at the far end of the sweep (-170 mV or +170 mV), then moves the input to the target over 100 ns and holds it for 300 ns.

vcm rang for 330 ns after release
---------------------------------

The first bias block drove vcm from an amplifier loop around a replica of the input pair, with a Miller capacitor. At tt it started late, overshot to 1.28 V about 105 ns after pd release, and settled to 1.01 V only after about 330 ns. Its detector also called vcm good while it was still 0.27 V off. vcm now comes from an open-loop replica of the input pair at its current density with its own headroom resistor, as the plan has it. A boost of about 25 uA charges the 0.8 pF of input network behind vcm until the detector sees vcm good, and stays off once the settled state is latched. vcm settles within 31 ns of release at tt (startup bench).

The replica's output resistance is about 25 kOhm, so the common-mode current of the ground swing moves vcm by about 33 mV instead of the 5 mV of the plan's budget. The swing bench still gives no bit error, and the case is left open.

The bias core crept at ss_cold
------------------------------

A capacitor kick started the beta multiplier, and a device on vn discharged it once the core ran. At ss_cold the kick was cleared at about 10% of the final current, and the core then crept on its own loop gain, so the bias current took 835 ns to settle after the supply ramp. A single device that joins vp to vn cannot help there either, because the running core has vp about 0.26 V below vn, so the join stalls at about 8% of the final current. Two injectors, one to each rail, now pull vp down and vn up. A sense node compares half a mirror unit on vp with a core unit on vn, and keeps the injectors on until about half the final current. The same node stands in for the old core-settled detector, which tripped anywhere between 90 and 97% of the final current. The bias current now settles within 76 ns at ss_cold (startup bench).

Note that ready can now come before the bias current is within 5% of its final value. At ff_cold ready rises at 33 ns and the current settles at 50 ns. The enable bench shows no harm from it.

ready never rose on 3 of 20 seeds
---------------------------------

The vcm detector compares vcm with an unloaded half-size replica set about 40 mV lower. In 3 of 20 mismatch seeds of the trim bench the replica's offset put the reference above vcm. The boost then lifted vcm past it, stopped, and let vcm fall back below it, over and over, so the settled state never held for the 5 ns filter and rst was never released. The reference now sits about 90 mV below vcm, and every one of the 20 seeds enables.

The startup bench's current rang
--------------------------------

The startup bench reads the tail current through a 0 V source between the bias block and the front end's mirror. Under trapezoidal integration that reading alternated by up to 3 uA from one step to the next once the new start-up's sharper edges were in, while the core's nodes had settled to 10 uV, so the settling time read 344 ns at tt. The bench now integrates with Gear.

The layout script drew over its last run
----------------------------------------

The first LVS of the drawn front end found out_p, out_n, itail and idac shorted, and the extraction held transistors 0.125 um wide. layout/frontend.tcl loaded the front end that its previous run had saved and placed every device a second time, offset from the first. The script now deletes its Magic work folder before it draws.

The DAC rows were too long for their taps
-----------------------------------------

Magic's full rules found 80 diffusions more than 15 um from a tap in the deep n-well (LU.2.1), because each 57 um DAC row had a tap at its ends only. A tap is now placed every 10 um along each row.

The transmit buses sat too close to the MIM capacitors
------------------------------------------------------

The tx_p and tx_n buses in metal 3 ran 0.8 um from the next unit's capacitor, under the 1.34 um of capm.11. They now run 1.6 um from it.

The extracted latch outputs slowed the rising edge
--------------------------------------------------

With the first drawn front end, out_p carried 29 fF of wiring and out_n 25 fF, and the idle bench's pulse-width distortion at ss_cold grew from 1.32 ns on the schematic to 4.09 ns. Removing only the capacitors on out_p and out_n from the extraction brought the rising Din to Dout delay of the pulse bench back from 6.5 ns to 3.4 ns, so those two nets carry the loss. The header is now four fingers, which shortens the PMOS row, the latch's steering devices have a row of their own beside the input pair, and each channel puts out_p and out_n on the tracks nearest the devices with another net between them. out_p now carries 18 fF and out_n 23 fF, and the distortion is 3.28 ns (link and idle benches, ss_cold, extracted), still over the 2 ns limit.

The schematic alone does not leave the margin that the layout needs. With 15 fF more on each latch output it gives 2.03 ns at ss_cold (idle bench, schematic), against the 1.4 ns that the design review asked for before drawing. The latch's current or its load devices must change for the drawn front end to pass, and the case is left open.
