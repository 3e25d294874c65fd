Block bench results
===================

``make blocks CORNER=<corner>`` runs ``benches/blocks.sp``: the analog core with the
bias held on (line, combiner and driver, with the bank and the OOK switch), one
launch edge at codes 0 and 15 of both ranges, through ``tools/blocks.py``. The
figures below are from schematic runs at each corner, made once outside CI. Widths
are of the first pulse at each combiner level, taken at vdd/2, in ps. Stage swing is
the smallest per-cycle peak-to-peak as a share of vdd (above 100% where a stage
overshoots the rails). A dash is a level where no pulse crossed vdd/2.

typ (tt, 1.2 V, 27 C)

============  =====  =====  =====  =====  =====  ==========  =======  =======  =======
range, code   p0     an0    bn0    cn0    burst  full pulses  d1 (%)   d5 (%)   ant mVpp
============  =====  =====  =====  =====  =====  ==========  =======  =======  =======
0, 0          117.8  123.6  130.7  138.0  144.6  12          109.9    108.4    278.3
0, 15         92.7   96.4   102.5  109.0  115.8  12          101.7    31.0     289.4
1, 0          87.3   88.4   93.1   98.9   105.8  12          108.7    107.6    271.9
1, 15         74.1   65.5   50.7   \-     \-     0           0.4      0.0      0.01
============  =====  =====  =====  =====  =====  ==========  =======  =======  =======

slow_cold (ss, 1.08 V, 0 C, wcs caps)

============  =====  =====  =====  =====  =====  ==========  =======  =======  =======
range, code   p0     an0    bn0    cn0    burst  full pulses  d1 (%)   d5 (%)   ant mVpp
============  =====  =====  =====  =====  =====  ==========  =======  =======  =======
0, 0          168.8  178.3  191.4  204.2  215.2  6           113.7    112.6    167.3
0, 15         140.7  147.9  160.2  173.1  184.4  12          110.1    107.3    187.7
1, 0          101.4  \-     \-     \-     \-     0           0.0      0.0      0.004
1, 15         107.3  55.9   \-     \-     \-     0           0.0      0.0      0.007
============  =====  =====  =====  =====  =====  ==========  =======  =======  =======

fast_hot (ff, 1.32 V, 70 C, bcs caps)

============  =====  =====  =====  =====  =====  ==========  =======  =======  =======
range, code   p0     an0    bn0    cn0    burst  full pulses  d1 (%)   d5 (%)   ant mVpp
============  =====  =====  =====  =====  =====  ==========  =======  =======  =======
0, 0          90.8   94.3   98.7   103.2  108.3  12          107.6    105.9    401.0
0, 15         66.8   68.3   71.3   74.8   79.3   12          98.2     0.0      412.2
1, 0          75.8   78.3   82.3   86.5   91.3   12          105.6    104.5    412.8
1, 15         56.0   52.3   49.3   44.6   43.8   12          92.2     0.0      416.2
============  =====  =====  =====  =====  =====  ==========  =======  =======  =======

Pulses widen by 5 to 8 ps at each merge level where they pass at all, and the
combiner loses them where the level-1 pulse is under about 80 ps (typ) to 100 ps
(slow_cold). Where the driver's fifth stage reads near zero the burst has reached
the antenna only as the coupling lump. These are the failures that
``doc/design_notes.rst`` describes, and they keep the tuning and function rows open.
