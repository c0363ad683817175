* Probes and table of the threshold runs: the converter's input, each stage's output, every
* comparator decision and the early phases that mark the sampling instants.
.control
save clk d5 d4 d3 d2 d1 d0 vinp vinn
+ xdut.h1 xdut.l1 xdut.h2 xdut.l2 xdut.h3 xdut.l3 xdut.h4 xdut.l4 xdut.t2 xdut.t1 xdut.t0
+ xdut.xcore.o1p xdut.xcore.o1n xdut.xcore.o2p xdut.xcore.o2n xdut.xcore.o3p xdut.xcore.o3n
+ xdut.xcore.o4p xdut.xcore.o4n xdut.xcore.phi1e xdut.xcore.phi2e
tran 0.5n 7.2u
set wr_singlescale
set wr_vecnames
wrdata tone.dat v(clk) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(vinp) v(vinn)
+ v(xdut.h1) v(xdut.l1) v(xdut.h2) v(xdut.l2) v(xdut.h3) v(xdut.l3) v(xdut.h4) v(xdut.l4)
+ v(xdut.t2) v(xdut.t1) v(xdut.t0)
+ v(xdut.xcore.o1p) v(xdut.xcore.o1n) v(xdut.xcore.o2p) v(xdut.xcore.o2n)
+ v(xdut.xcore.o3p) v(xdut.xcore.o3n) v(xdut.xcore.o4p) v(xdut.xcore.o4n)
+ v(xdut.xcore.phi1e) v(xdut.xcore.phi2e)
.endc
