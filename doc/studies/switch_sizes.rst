Written by ``python -m humsig switches designs/reference.toml --corners all``, which sizes every switch for the least total width that meets its target at each of 13 corners and measures the worst on-resistance on the drawn netlist. Rerun it rather than editing.

============  ============================  ==============  ===========  =========  ==============  =======  ======
cell          size                          worst R (kohm)  corner       level (V)  figure          target   margin
============  ============================  ==============  ===========  =========  ==============  =======  ======
int1_sw_top   n 1 x 1.8 um                  13.5            fs_hot_1v95  1.087      R x C 18.01 ns  20 ns    11.0 %
int1_sw_p2    n 2 x 4 um                    5.18            fs_hot_1v95  1.137      pole 33.0 MHz   30 MHz   10.1 %
int1_sw_chop  n 1 x 2.8 um                  15.6            fs_hot_1v95  1.137      pole 102.2 MHz  100 MHz  2.2 %
int1_sw_rsum  n 1 x 1.5 um                  18.1            fs_hot_1v95  1.087      R x C 79.83 ns  92 ns    15.2 %
int1_sw_rout  n 3 x 3.2 um, p 3 x 3.2 um    25.1            ss_cold      0.800      R x C 88.99 ns  92 ns    3.4 %
int1_sw_refn  n 1 x 1.2 um                  1.67            ss_hot       0.300      pole 71.7 MHz   60 MHz   19.5 %
int1_sw_refp  p 2 x 2.8 um                  1.86            sf_cold_1v6  1.300      pole 64.3 MHz   60 MHz   7.2 %
int1_sw_in    n 34 x 0.8 um, p 68 x 0.8 um  29.7            ss_cold      0.846      R x C 39.49 ns  40 ns    1.3 %
int1_sw_cmfb  n 6 x 0.7 um, p 9 x 0.7 um    220             ss_cold      0.850      R x C 43.90 ns  44 ns    0.2 %
============  ============================  ==============  ===========  =========  ==============  =======  ======

The input gate and the top-plate switch in series with Cin reach 40.51 ns at worst, at ss_cold, against 45 ns.
