* The cells of bench loop
* bias
.subckt bias pd itail idac vcm rst ready vdd_rx vss_rx
.ends bias
