Block bench results
===================

``make blocks CORNER=<corner>`` runs ``benches/blocks.sp``: the analog core with the bias
held on (bank, OOK switch, line, tapers and combiner, with the wire estimates of
``putpulse.sp`` and the antenna load), one launch edge at codes 0 and 15 of both ranges,
through ``tools/blocks.py``. The tables below are from schematic runs of that bench at
each corner on the present design, made once outside CI.

The figures are defined as follows. A cell delay is the time between the 50% crossings
of neighbouring taps, averaged over the rising and over the falling cells. A gate edge
is the 20 to 80% time of a stack gate's forward edge (g0 to g24). A window is the time
between the 50% crossings of the two gates that open and close it, so window i lasts
one cell delay plus the difference of its two tapers' delays. The node capacitance is
the node's own, from an .ac probe at 1 GHz at the operating point before the launch,
with the current that flows on through the coupling capacitor into the antenna load
taken off. It includes the 20 fF trunk and every stack device whose gate is on at that
point, which is why it reads 852 fF at typ and 456 fF at slow_cold (the pull-ups with
their end gate next to the node are on before the launch, and at slow_cold they barely
conduct). A half-cycle swing is the step between the node's turning points in
neighbouring windows. The node walk is the node's mean level over the last two cycles
less that over the first two, and the node shift is the same last level less the level
before the launch. fc, cycles, the bin below 2 GHz, bw10 and swing are the burst
measures of ``tools/burst.py`` on v(ant).

typ (tt, 1.2 V, 27 C)

======================================  =========  =========  =========  =========
figure                                  r0 c0      r0 c15     r1 c0      r1 c15   
======================================  =========  =========  =========  =========
rising cell delay (ps)                  99.46      68.08      70.45      50.01    
falling cell delay (ps)                 99.28      65.21      65.43      44.31    
gate rise 20-80%, mean (ps)             23.73      23.56      23.9       23.67    
gate rise 20-80%, worst (ps)            24.7       24.48      25.01      24.68    
gate fall 20-80%, mean (ps)             20.64      20.15      20.28      19.93    
gate fall 20-80%, worst (ps)            21.46      20.89      21.23      20.73    
pull-down window, mean (ps)             95.94      65.72      54.56      39.79    
pull-down window, shortest (ps)         92.17      61.57      51.11      35.93    
pull-down window, longest (ps)          97.11      66.81      55.56      40.78    
pull-up window, mean (ps)               102.5      67.27      81.47      54.54    
pull-up window, shortest (ps)           101.3      66.52      79.42      53.39    
pull-up window, longest (ps)            104.5      68.74      88.34      58.16    
node capacitance (fF)                   851.5      851.5      851.5      851.5    
node half-cycle swing, smallest (mV)    142.2      113.7      99.39      73.55    
node half-cycle swing, median (mV)      195.2      146.8      143.9      100.3    
ant half-cycle swing, smallest (mV)     103.4      93.02      83.28      64.48    
ant half-cycle swing, median (mV)       175.3      137.8      134.4      95.69    
node walk in the burst (mV)             -51.52     -59.65     81.62      34.12    
node shift from rest (mV)               -96.02     -96.43     72.47      24.36    
fc (GHz)                                5.008      7.466      7.332      10.56    
cycles                                  12         12         12         12       
bin below 2 GHz (dB)                    -18.46     -13.29     -10.87     -11.84   
bw10 (MHz)                              622        930.6      899        1307     
swing (mVpp)                            176.7      137.2      132.8      95.78    
======================================  =========  =========  =========  =========

slow_cold (ss, 1.08 V, 0 C, wcs caps)

======================================  =========  =========  =========  =========
figure                                  r0 c0      r0 c15     r1 c0      r1 c15   
======================================  =========  =========  =========  =========
rising cell delay (ps)                  136.8      93.84      96.85      67.65    
falling cell delay (ps)                 131.2      89.28      83.11      58.22    
gate rise 20-80%, mean (ps)             30.25      30.74      30.91      30.92    
gate rise 20-80%, worst (ps)            31.31      31.83      32.01      31.89    
gate fall 20-80%, mean (ps)             26.99      26.81      26.87      26.7     
gate fall 20-80%, worst (ps)            27.95      27.87      28.1       27.85    
pull-down window, mean (ps)             129.9      93.17      74.08      55.81    
pull-down window, shortest (ps)         124.9      87.82      68.89      50.62    
pull-down window, longest (ps)          131.2      94.48      75.34      57.07    
pull-up window, mean (ps)               137.8      89.61      106.1      70       
pull-up window, shortest (ps)           136        88.39      103.8      68.61    
pull-up window, longest (ps)            139.9      91.84      113        73.11    
node capacitance (fF)                   455.7      455.6      455.7      455.6    
node half-cycle swing, smallest (mV)    111        88.62      76.12      53.59    
node half-cycle swing, median (mV)      135.8      103.6      105.9      72.18    
ant half-cycle swing, smallest (mV)     77.73      71.95      63.77      50.1     
ant half-cycle swing, median (mV)       121.6      98.44      99.93      69.9     
node walk in the burst (mV)             -81.66     -88.72     24.27      -6.709   
node shift from rest (mV)               -122.7     -124.4     12.22      -20.17   
fc (GHz)                                3.716      5.436      5.537      7.917    
cycles                                  12         12         12         12       
bin below 2 GHz (dB)                    -15.62     -9.822     -17.58     -18.68   
bw10 (MHz)                              459.4      674.4      683.2      982.1    
swing (mVpp)                            121.1      97.4       100        70.39    
======================================  =========  =========  =========  =========

fast_hot (ff, 1.32 V, 70 C, bcs caps)

======================================  =========  =========  =========  =========
figure                                  r0 c0      r0 c15     r1 c0      r1 c15   
======================================  =========  =========  =========  =========
rising cell delay (ps)                  75.39      51.66      52.4       37.96    
falling cell delay (ps)                 78.8       50.97      56.22      36.72    
gate rise 20-80%, mean (ps)             20.18      19.53      20.17      19.4     
gate rise 20-80%, worst (ps)            21.07      20.36      21.46      20.31    
gate fall 20-80%, mean (ps)             17.66      16.75      16.87      16.3     
gate fall 20-80%, worst (ps)            18.39      17.26      17.54      16.82    
pull-down window, mean (ps)             74.17      50.25      44.22      31.02    
pull-down window, shortest (ps)         72.32      47.27      42.45      28.33    
pull-down window, longest (ps)          75.02      51.09      45.02      31.87    
pull-up window, mean (ps)               79.69      52.12      64.35      43.64    
pull-up window, shortest (ps)           78.63      51.42      62.53      42.59    
pull-up window, longest (ps)            81.78      53.4       70.68      47.42    
node capacitance (fF)                   1040       1040       1040       1040     
node half-cycle swing, smallest (mV)    148.6      116.2      107.7      79.48    
node half-cycle swing, median (mV)      232.8      171.1      178.6      126      
ant half-cycle swing, smallest (mV)     109.8      95.28      89.39      69.2     
ant half-cycle swing, median (mV)       209.4      161        166.2      117.2    
node walk in the burst (mV)             44.48      5.838      165.6      103.4    
node shift from rest (mV)               12.29      -21.35     165.9      102.4    
fc (GHz)                                6.466      9.705      9.201      13.35    
cycles                                  12         12         12         12       
bin below 2 GHz (dB)                    -17.93     -17.72     -5.131     -3.154   
bw10 (MHz)                              798.4      1201       1131       1644     
swing (mVpp)                            211.6      159.8      165.8      116.5    
======================================  =========  =========  =========  =========

The gate edges take 16 to 32 ps over the corners against windows of 28 to 140 ps, so
every stack is fully on for most of its window. The low range runs its pull-down and
pull-up windows within 7% of each other at typ and slow_cold, and its node walks down
there by 50 to 90 mV. In the high range the pull-up windows are 1.3 to 1.5 times the
pull-downs at every corner, and the node walks up, by 165 mV at fast_hot, where the
bin below 2 GHz comes within 3.5 dB of the carrier. ``doc/design_notes.rst`` traces this
to the falling taps' range plates clamping below vss in the high range, which was read
from the taper delays and tap slews, not probed. At these four codes fc stays on the
carrier and the burst counts 12 cycles at every corner.
