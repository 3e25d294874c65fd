* putpulse blocks: line, tapers and combiner at codes 0 and 15 of both ranges

.include benches/burst_tb.sp

* AC probe on the output node, no load on the transient
Iprobe 0 xdut.node dc 0 ac 1

.control
optran 1 1 1 1n 1u 0
save v(xdut.x0) v(xdut.x1) v(xdut.x2) v(xdut.x3) v(xdut.x4) v(xdut.x5) v(xdut.x6) v(xdut.x7) v(xdut.x8) v(xdut.x9) v(xdut.x10) v(xdut.x11) v(xdut.x12) v(xdut.x13) v(xdut.x14) v(xdut.x15) v(xdut.x16) v(xdut.x17) v(xdut.x18) v(xdut.x19) v(xdut.x20) v(xdut.x21) v(xdut.x22) v(xdut.x23) v(xdut.x24)
+ v(xdut.g0) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g4) v(xdut.g5) v(xdut.g6) v(xdut.g7) v(xdut.g8) v(xdut.g9) v(xdut.g10) v(xdut.g11) v(xdut.g12) v(xdut.g13) v(xdut.g14) v(xdut.g15) v(xdut.g16) v(xdut.g17) v(xdut.g18) v(xdut.g19) v(xdut.g20) v(xdut.g21) v(xdut.g22) v(xdut.g23) v(xdut.g24)
+ v(xdut.node) v(ant)
foreach r 0 1
  foreach c 00 15
    alterparam band=$r
    alterparam code=$c
    reset
    ac lin 1 1g 1g
    wrdata blocks_ac_r{$r}_c{$c}.txt v(xdut.node) v(ant)
    tran 5p 11n 4n 5p
    wrdata blocks_r{$r}_c{$c}.txt v(xdut.x0) v(xdut.x1) v(xdut.x2) v(xdut.x3) v(xdut.x4) v(xdut.x5) v(xdut.x6) v(xdut.x7) v(xdut.x8) v(xdut.x9) v(xdut.x10) v(xdut.x11) v(xdut.x12) v(xdut.x13) v(xdut.x14) v(xdut.x15) v(xdut.x16) v(xdut.x17) v(xdut.x18) v(xdut.x19) v(xdut.x20) v(xdut.x21) v(xdut.x22) v(xdut.x23) v(xdut.x24)
+ v(xdut.g0) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g4) v(xdut.g5) v(xdut.g6) v(xdut.g7) v(xdut.g8) v(xdut.g9) v(xdut.g10) v(xdut.g11) v(xdut.g12) v(xdut.g13) v(xdut.g14) v(xdut.g15) v(xdut.g16) v(xdut.g17) v(xdut.g18) v(xdut.g19) v(xdut.g20) v(xdut.g21) v(xdut.g22) v(xdut.g23) v(xdut.g24)
+ v(xdut.node) v(ant)
    destroy all
  end
end
.endc
.end
