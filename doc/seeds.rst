Mismatch seeds
==============

You generate this file with ``make seeds`` (scripts/seeds.py), so do not edit it by hand. Each bench runs with many mismatch seeds at one corner through ``signoff sim``, with the front end simulated from its extraction (capacitance only) and the other blocks from their schematics. The trim bench finds each seed's codes from the pins at 27 C, typical process and 1.8 V and reads the thresholds at the corner. The runs were made on commit 9d8a9b8; trim_ss_cold, trim_ff_hot were read from an earlier run of this script in the same folder, whose CPU time this run did not measure, and the runs made here took 0 CPU-minutes.

Not run: enable at ss_cold with 100 seeds, link at ss_cold with 100 seeds. Their rows are not in the table below.

A sample that printed no figure counts as a failure and as over the limit. Sigma is the sample standard deviation of the figures that were measured. signoff leaves a row out of its values once any sample of it failed, so the trim bench's figures are then read from each sample's command log.

=====  =======  ===================  =====  ========  ======  =====  =====  ======  ========  ==============
bench  corner   row                  seeds  measured  failed  mean   sigma  worst   limit     over the limit
=====  =======  ===================  =====  ========  ======  =====  =====  ======  ========  ==============
trim   ss_cold  threshold_trimmed    200    199       1       3.536  1.520  7.664   <= 10     0.5 %
trim   ss_cold  threshold_untrimmed  200    199       1       7.997  4.573  30.671  reported
trim   ff_hot   threshold_trimmed    200    199       1       2.733  1.053  5.305   <= 10     0.5 %
trim   ff_hot   threshold_untrimmed  200    199       1       6.184  3.649  27.279  reported
=====  =======  ===================  =====  ========  ======  =====  =====  ======  ========  ==============
