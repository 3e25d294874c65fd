* putpulse blocks: pulse width at each combiner level and swing of each driver stage

.include benches/burst_tb.sp

.control
save v(ant) v(xdut.xcomb.p0) v(xdut.xcomb.an0) v(xdut.xcomb.bn0) v(xdut.xcomb.cn0) v(xdut.xcomb.cn1) v(xdut.burst)
+ v(xdut.xdrv.d1) v(xdut.xdrv.d2) v(xdut.xdrv.d3) v(xdut.xdrv.d4) v(xdut.xdrv.d5) v(xdut.xdrv.drv)
foreach r 0 1
  foreach c 00 15
    alterparam band=$r
    alterparam code=$c
    reset
    tran 10p 7n 0 20p
    wrdata blocks_r{$r}_c{$c}.txt v(xdut.xcomb.p0) v(xdut.xcomb.an0) v(xdut.xcomb.bn0) v(xdut.xcomb.cn0) v(xdut.xcomb.cn1) v(xdut.burst) v(xdut.xdrv.d1) v(xdut.xdrv.d2) v(xdut.xdrv.d3) v(xdut.xdrv.d4) v(xdut.xdrv.d5) v(xdut.xdrv.drv) v(ant)
    destroy all
  end
end
.endc
.end
