Block bench results
===================

``make blocks CORNER=<corner>`` runs ``benches/blocks.sp``: the analog core with the
bias held on (line, combiner and driver, with the bank and the OOK switch), one
launch edge at codes 0 and 15 of both ranges, through ``tools/blocks.py``. The
figures below are from schematic runs at each corner, made once outside CI. Widths
are of the first pulse at each combiner level, taken at vdd/2, in ps. The burst
count is the number of pulses at the driver input that cross vdd/2. Stage swing is
the smallest per-cycle peak-to-peak as a share of vdd (above 100% where a stage
overshoots the rails). A dash is a level where no pulse crossed vdd/2.

typ (tt, 1.2 V, 27 C)

============  =====  =====  =====  =====  =====  ===========  =======  =======  ========
range, code   p0     an0    bn0    cn0    burst  burst count  d1 (%)   d5 (%)   ant mVpp
============  =====  =====  =====  =====  =====  ===========  =======  =======  ========
0, 0          116.3  121.7  128.7  136.0  142.5  12           109.8    108.3    278.1
0, 15         91.8   95.7   101.4  108.0  114.6  12           100.7    0.0      289.4
1, 0          86.1   86.6   91.0   96.5   103.3  12           108.6    107.5    272.1
1, 15         73.8   64.3   46.0   \-     \-     0            0.2      0.0      0.0
============  =====  =====  =====  =====  =====  ===========  =======  =======  ========

slow_cold (ss, 1.08 V, 0 C, wcs caps)

============  =====  =====  =====  =====  =====  ===========  =======  =======  ========
range, code   p0     an0    bn0    cn0    burst  burst count  d1 (%)   d5 (%)   ant mVpp
============  =====  =====  =====  =====  =====  ===========  =======  =======  ========
0, 0          166.0  175.5  188.0  200.8  212.1  6            113.1    112.4    167.0
0, 15         139.3  146.1  158.3  171.1  182.7  12           106.9    93.2     174.3
1, 0          102.4  \-     \-     \-     \-     0            0.0      0.0      0.0
1, 15         107.4  54.0   \-     \-     \-     0            0.0      0.0      0.0
============  =====  =====  =====  =====  =====  ===========  =======  =======  ========

fast_hot (ff, 1.32 V, 70 C, bcs caps)

============  =====  =====  =====  =====  =====  ===========  =======  =======  ========
range, code   p0     an0    bn0    cn0    burst  burst count  d1 (%)   d5 (%)   ant mVpp
============  =====  =====  =====  =====  =====  ===========  =======  =======  ========
0, 0          90.2   93.5   97.9   102.5  107.5  12           107.5    106.0    400.8
0, 15         66.3   67.6   70.6   74.0   78.7   12           97.3     0.0      412.4
1, 0          75.3   77.6   81.6   85.8   90.5   12           105.3    104.4    414.4
1, 15         55.5   51.5   47.6   41.0   36.2   12           88.9     36.0     421.1
============  =====  =====  =====  =====  =====  ===========  =======  =======  ========

Pulses widen by 5 to 8 ps at each merge level where they pass at all, and the
combiner loses them where the level-1 pulse is under about 80 ps (typ) to 100 ps
(slow_cold). Where the driver's fifth stage reads near zero the burst has reached
the antenna only as the coupling lump. These are the failures that
``doc/design_notes.rst`` describes, and they keep the tuning and function rows open.
