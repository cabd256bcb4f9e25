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

Pulse-width distortion came from the post-amplifier
---------------------------------------------------

The first cut had 1.89 ns of pulse-width distortion at ss_cold on the link bench and 1.94 ns on the idle bench, against 2 ns. A probe run of the link bench at ss_cold timed each stage of the rising and the falling path. The transmitter edges and the latch flip were alike in both directions (out_p - out_n crossed zero 1.74 ns after a rising Din edge and 1.71 ns after a falling one), and so was the crossing of the Bazes outputs x and y. The difference lay in the inverter that restored x alone. x and y crossed at about 1.09 V, near the top of their 0.21 V to 1.22 V swing, and x falls slowly below that point because its pull-down follows the latch's slow rising output. The inverter therefore switched 1.19 ns after the crossing on a rising edge and 0.50 ns before it on a falling edge. The output stage added another 0.2 ns. With 15 fF more on each latch output the same run gave 2.73 ns.

A differential stage now takes the decision where x and y cross. It is an NMOS pair with a PMOS mirror and a tail of about 20 uA, switched off by pdb, and it drives the old restoring inverter. The supply current at tt rose from 199 uA to 219 uA, and the power-down current at ff_hot stayed at 0.97 uA (supply and powerdown benches, `signoff sim` at every corner, schematic). The enable, swing, fast and startup benches still pass at every corner in the same run.

The loaded design run is `make loaded` (scripts/loaded.py). It runs the link and idle benches through `signoff sim` at the five corners, then reruns each deck with 15 fF more from out_p and from out_n to vss_rx inside the link subcircuit. The figures below are from the schematic, in the run made after the change to en that the next section describes.

=======  ==================  ==================  ==================  ==================
corner   link pwd, plain     link pwd, +15 fF    idle pwd, plain     idle pwd, +15 fF
=======  ==================  ==================  ==================  ==================
tt       0.22 ns             0.21 ns             0.18 ns             0.32 ns
ss_cold  0.10 ns             0.42 ns             0.57 ns             0.03 ns
ss_hot   0.36 ns             0.36 ns             0.30 ns             0.04 ns
ff_hot   0.23 ns             0.24 ns             0.19 ns             0.33 ns
ff_cold  0.13 ns             0.13 ns             0.27 ns             0.44 ns
=======  ==================  ==================  ==================  ==================

The largest delay with the extra load is 4.63 ns (link bench, ss_cold), against 3.28 ns without it.

The hold-low gate closed at slow, cold corners with low passives
----------------------------------------------------------------

The first run of `make crossings` lost every rising edge of the idle bench at ss, -40 C, 1.62 V with low passives, after the post-amplifier had been given its differential stage. A probe run of the same deck showed en falling from 1.62 V to 0 V while the latch flipped high. The gate then stayed closed until the latch read low again, and the next rising flip closed it once more. The old post-amplifier held en at 1.62 V through the same flips. The pull-up of the inverter that drives en was the long 0.42 um device kept for leakage. It is now 1.5 um wide at the same length, and en stays within 5 mV of vdd_rx at that crossing.
