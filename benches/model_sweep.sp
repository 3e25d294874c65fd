* model_sweep: the sweep's 32 isolated bursts, with the launch and first stack gate kept for the latency

* The model bench (model/model_bench.py) adds the models and the cells. The circuit and
* the transient are those of benches/sweep.sp. KLU cut a burst's time by about a seventh
* and left fc unchanged (doc/design_notes.rst).
.include benches/burst_tb.sp
.option klu

.control
optran 1 1 1 1n 1u 0
set wr_singlescale
set wr_vecnames
save v(ant) v(launch) v(xdut.g0)
foreach r 0 1
  foreach c 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
    alterparam band=$r
    alterparam code=$c
    reset
    tran 10p 11n 4.8n 20p
    wrdata burst_r{$r}_c{$c}.txt v(ant)
    wrdata edges_r{$r}_c{$c}.txt v(launch) v(xdut.g0)
    destroy all
  end
end
.endc
.end
