* putpulse sweep: 32 isolated bursts with the bias held on

* tools/sweep_bench.py adds the models, the cells and a control section for each chunk of
* codes, which it runs side by side. Each code is its own run from its own operating point:
*   alterparam band, code; reset; tran 10p 11n 4.8n 20p; wrdata burst_r<band>_c<code>.txt v(ant)
* The record starts just before the launch, so the fire step stays out of the spectrum.
.include benches/burst_tb.sp

.end
