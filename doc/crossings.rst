Crossings
=========

You generate this file with ``make crossings`` (scripts/crossings.py), so do not edit it by hand. Each block's shortest bench runs once, with the front end simulated from its extraction (capacitance only) and the other blocks from their schematics, at every crossing of the ranges that the sign-off corners leave out. Every result is listed, failures included. The run took 13 CPU-minutes.

A figure is judged against the rows of the link's configuration that hold it at every corner. A figure that no such row bounds is only reported. The ground-low case feeds the receive rails through 10 Ohm each and reads the substrate current of the whole link.

Corners
-------

=============  =======  =====  ================  ========
corner         process  temp   vdd / vdd_rx (V)  passives
=============  =======  =====  ================  ========
ss_cold_weak   ss       -40 C  1.62 / 1.62       low
ff_hot_low     ff       125 C  1.62 / 1.62       high
tt_tx_low      tt       27 C   1.62 / 1.98       typical
tt_rx_low      tt       27 C   1.98 / 1.62       typical
ss_hot_tx_low  ss       125 C  1.62 / 1.98       high
ss_hot_rx_low  ss       125 C  1.98 / 1.62       high
ff_hot_tx_low  ff       125 C  1.62 / 1.98       low
ff_hot_rx_low  ff       125 C  1.98 / 1.62       low
sf_cold        sf       -40 C  1.62 / 1.62       typical
sf_hot         sf       125 C  1.62 / 1.62       typical
fs_cold        fs       -40 C  1.62 / 1.62       typical
fs_hot         fs       125 C  1.62 / 1.62       typical
tt_ground_low  tt       27 C   1.8 / 1.8         typical
=============  =======  =====  ================  ========

Slow and cold, weak passives
----------------------------

============  =====  ==============  ==============  =======  ================================  ========
corner        bench  block           figure          value    row                               result
============  =====  ==============  ==============  =======  ================================  ========
ss_cold_weak  idle   tx and postamp  delay_ns        3.8364   idle_delay <= 8                   met
ss_cold_weak  idle   tx and postamp  pwd_ns          0.4081   idle_pulse_width_distortion <= 2  met
ss_cold_weak  ramp   frontend        rise_mv         38.57                                      reported
ss_cold_weak  ramp   frontend        fall_mv         -38.103                                    reported
ss_cold_weak  ramp   frontend        error_mv        1.897    threshold_corners <= 10           met
ss_cold_weak  loop   bias            bias_margin_db  8.663    bias_loop >= 3                    met
============  =====  ==============  ==============  =======  ================================  ========

Fast and hot at low supply
--------------------------

==========  =====  ==============  ==============  =======  ================================  ========
corner      bench  block           figure          value    row                               result
==========  =====  ==============  ==============  =======  ================================  ========
ff_hot_low  idle   tx and postamp  delay_ns        1.9584   idle_delay <= 8                   met
ff_hot_low  idle   tx and postamp  pwd_ns          0.1211   idle_pulse_width_distortion <= 2  met
ff_hot_low  ramp   frontend        rise_mv         33.914                                     reported
ff_hot_low  ramp   frontend        fall_mv         -33.766                                    reported
ff_hot_low  ramp   frontend        error_mv        6.234    threshold_corners <= 10           met
ff_hot_low  loop   bias            bias_margin_db  9.317    bias_loop >= 3                    met
==========  =====  ==============  ==============  =======  ================================  ========

Supplies crossed
----------------

=============  =====  ==============  ==============  =======  ================================  ========
corner         bench  block           figure          value    row                               result
=============  =====  ==============  ==============  =======  ================================  ========
tt_tx_low      idle   tx and postamp  delay_ns        2.4357   idle_delay <= 8                   met
tt_tx_low      idle   tx and postamp  pwd_ns          0.0908   idle_pulse_width_distortion <= 2  met
tt_tx_low      ramp   frontend        rise_mv         43.703                                     reported
tt_tx_low      ramp   frontend        fall_mv         -43.242                                    reported
tt_tx_low      ramp   frontend        error_mv        3.703    threshold_corners <= 10           met
tt_tx_low      loop   bias            bias_margin_db  9.148    bias_loop >= 3                    met
tt_rx_low      idle   tx and postamp  delay_ns        2.4314   idle_delay <= 8                   met
tt_rx_low      idle   tx and postamp  pwd_ns          0.0263   idle_pulse_width_distortion <= 2  met
tt_rx_low      ramp   frontend        rise_mv         40.585                                     reported
tt_rx_low      ramp   frontend        fall_mv         -40.271                                    reported
tt_rx_low      ramp   frontend        error_mv        0.585    threshold_corners <= 10           met
tt_rx_low      loop   bias            bias_margin_db  8.999    bias_loop >= 3                    met
ss_hot_tx_low  idle   tx and postamp  delay_ns        2.427    idle_delay <= 8                   met
ss_hot_tx_low  idle   tx and postamp  pwd_ns          0.0409   idle_pulse_width_distortion <= 2  met
ss_hot_tx_low  ramp   frontend        rise_mv         42.914                                     reported
ss_hot_tx_low  ramp   frontend        fall_mv         -42.68                                     reported
ss_hot_tx_low  ramp   frontend        error_mv        2.914    threshold_corners <= 10           met
ss_hot_tx_low  loop   bias            bias_margin_db  9.374    bias_loop >= 3                    met
ss_hot_rx_low  idle   tx and postamp  delay_ns        2.7454   idle_delay <= 8                   met
ss_hot_rx_low  idle   tx and postamp  pwd_ns          0.1994   idle_pulse_width_distortion <= 2  met
ss_hot_rx_low  ramp   frontend        rise_mv         40.414                                     reported
ss_hot_rx_low  ramp   frontend        fall_mv         -40.186                                    reported
ss_hot_rx_low  ramp   frontend        error_mv        0.414    threshold_corners <= 10           met
ss_hot_rx_low  loop   bias            bias_margin_db  9.258    bias_loop >= 3                    met
ff_hot_tx_low  idle   tx and postamp  delay_ns        1.4586   idle_delay <= 8                   met
ff_hot_tx_low  idle   tx and postamp  pwd_ns          0.0185   idle_pulse_width_distortion <= 2  met
ff_hot_tx_low  ramp   frontend        rise_mv         37.303                                     reported
ff_hot_tx_low  ramp   frontend        fall_mv         -37.043                                    reported
ff_hot_tx_low  ramp   frontend        error_mv        2.957    threshold_corners <= 10           met
ff_hot_tx_low  loop   bias            bias_margin_db  9.266    bias_loop >= 3                    met
ff_hot_rx_low  idle   tx and postamp  delay_ns        1.6736   idle_delay <= 8                   met
ff_hot_rx_low  idle   tx and postamp  pwd_ns          0.159    idle_pulse_width_distortion <= 2  met
ff_hot_rx_low  ramp   frontend        rise_mv         34.532                                     reported
ff_hot_rx_low  ramp   frontend        fall_mv         -34.39                                     reported
ff_hot_rx_low  ramp   frontend        error_mv        5.61     threshold_corners <= 10           met
ff_hot_rx_low  loop   bias            bias_margin_db  9.154    bias_loop >= 3                    met
=============  =====  ==============  ==============  =======  ================================  ========

Skewed, for distortion
----------------------

=======  =====  ==============  ==============  =======  ================================  ========
corner   bench  block           figure          value    row                               result
=======  =====  ==============  ==============  =======  ================================  ========
sf_cold  idle   tx and postamp  delay_ns        4.8368   idle_delay <= 8                   met
sf_cold  idle   tx and postamp  pwd_ns          0.4068   idle_pulse_width_distortion <= 2  met
sf_cold  ramp   frontend        rise_mv         37.301                                     reported
sf_cold  ramp   frontend        fall_mv         -36.787                                    reported
sf_cold  ramp   frontend        error_mv        3.213    threshold_corners <= 10           met
sf_cold  loop   bias            bias_margin_db  8.759    bias_loop >= 3                    met
sf_hot   idle   tx and postamp  delay_ns        2.5737   idle_delay <= 8                   met
sf_hot   idle   tx and postamp  pwd_ns          0.2514   idle_pulse_width_distortion <= 2  met
sf_hot   ramp   frontend        rise_mv         40.793                                     reported
sf_hot   ramp   frontend        fall_mv         -40.551                                    reported
sf_hot   ramp   frontend        error_mv        0.793    threshold_corners <= 10           met
sf_hot   loop   bias            bias_margin_db  9.217    bias_loop >= 3                    met
fs_cold  idle   tx and postamp  delay_ns        3.2079   idle_delay <= 8                   met
fs_cold  idle   tx and postamp  pwd_ns          0.0787   idle_pulse_width_distortion <= 2  met
fs_cold  ramp   frontend        rise_mv         40.81                                      reported
fs_cold  ramp   frontend        fall_mv         -40.4                                      reported
fs_cold  ramp   frontend        error_mv        0.81     threshold_corners <= 10           met
fs_cold  loop   bias            bias_margin_db  8.776    bias_loop >= 3                    met
fs_hot   idle   tx and postamp  delay_ns        1.8859   idle_delay <= 8                   met
fs_hot   idle   tx and postamp  pwd_ns          0.03     idle_pulse_width_distortion <= 2  met
fs_hot   ramp   frontend        rise_mv         31.502                                     reported
fs_hot   ramp   frontend        fall_mv         -31.493                                    reported
fs_hot   ramp   frontend        error_mv        8.507    threshold_corners <= 10           met
fs_hot   loop   bias            bias_margin_db  9.22     bias_loop >= 3                    met
=======  =====  ==============  ==============  =======  ================================  ========

Receive ground low at power-up
------------------------------

=============  =========  =====  ===============  ======  ===  ========
corner         bench      block  figure           value   row  result
=============  =========  =====  ===============  ======  ===  ========
tt_ground_low  groundlow  link   well_current_ua  32921        reported
tt_ground_low  groundlow  link   dout_peak_v      0.0055       reported
tt_ground_low  groundlow  link   dout_high_ns     0            reported
=============  =========  =====  ===============  ======  ===  ========
