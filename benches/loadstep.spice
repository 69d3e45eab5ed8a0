* loadstep: VOUT's undershoot and overshoot for a load step of 0.1 to 10 mA
* ------------------------------------------------------------------------------
* benches/loadstep.tcl reads VOUT and the load current from loadstep.dat, and
* takes each level before its step and the extreme after it

.param edge=1u
.param rise=5u fall=35u stop=65u

VIN   vin 0 {vdd}
VREF  vref 0 0.24
Xdut  vin 0 vref vout vout pgate vdroop ldo

* Load of 0.1 mA, stepped to 10 mA at rise (5 us) and back at fall (35 us),
* through a 0 V source that reads its current
VLOAD vout load 0
ILOAD load 0 pwl(0 100u {rise} 100u {rise+edge} 10m {fall} 10m {fall+edge} 100u)

* The kit's xhigh_po model has a false solution with hundreds of volts across
* a divider segment, which Newton can reach from a cold start; the nodesets
* start it beside regulation and are released before the solution.
.nodeset v(vout)=1.2 v(xdut.vfb)=0.24 v(vdroop)=0.264 v(pgate)={vdd-0.8} v(xdut.a)=0.8

* 30 us after each step, about 15 time constants of a loop closing at 500 kHz.
* The step bound keeps 20 points on a 100 ns edge and is 5 ns on the 1 us edge,
* whose dip is deepest about 30 ns into it. The record keeps ngspice's own time
* points, because a fixed grid misses the bottom of the dip.
.tran 5n {stop} 0 {min(edge/20, 5n)}

.control
set num_threads=1
set wr_vecnames
run
wrdata loadstep.dat v(vout) i(vload)
.endc
.end
