* dropout: VIN swept down from 1.95 V at 10 mA
* ------------------------------------------------------------------------------
* VIN falls by 1 mV a microsecond, slow beside the loop, with a corner of its
* ramp at exactly 1.8 V. A .dc sweep of this cell lands on the false solution
* named below after gmin stepping, while the time steps keep each point beside
* the last. benches/dropout.tcl reads VOUT against VIN.

VIN   vin 0 pwl(0 1.95 150u 1.8 750u 1.2)
VREF  vref 0 0.24
Xdut  vin 0 vref vout vout pgate vdroop ldo
RLOAD vout 0 120

* The kit's xhigh_po model has a false solution with hundreds of volts across
* a divider segment, which Newton can reach from a cold start; the nodesets
* start it beside regulation and are released before the solution.
.nodeset v(vout)=1.2 v(xdut.vfb)=0.24 v(vdroop)=0.264 v(pgate)=0.75 v(xdut.a)=0.8

.tran 1u 750u 0 1u

.control
set num_threads=1
run
let vinput = v(vin)
setscale vinput
wrdata dropout.dat v(vout)
.endc
.end
