# Operating point overflow in the segmented divider

The first sign-off run with the divider drawn as 40 res_xhigh_po segments lost 13 of the 60 mismatch samples of the pulse bench and the model bench at fs_low. ngspice printed "Error: 8.08422e+169, 2 out of range for ^" in the body expression of one segment (its voltage coefficient squares the voltage across the body) during the first Newton steps of the operating point, went on to gmin stepping and found the right point (OUT at 0.8996 V), but the error line made signoff count the run as failed. With 38 inner nodes held only by 200 kohm segments, the first undamped steps can throw those nodes far off. benches/bench_network.inc now sets `.options noopiter`, so every bench that uses it starts the operating point with gmin stepping. Sample 6 at tt, run again by hand with the option, gives no error and the same OUT. The next run lost no sample.
