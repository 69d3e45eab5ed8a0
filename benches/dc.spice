* dc: VOUT error and quiescent current of the LDO
* ------------------------------------------------------------------------------
* Load: a resistor of 1.2 V / iload, through a 0 V source that reads its current.
* droop_gap_mv is VDROOP above VREF, where the droop comparator decides.

VIN   vin 0 {vdd}
VREF  vref 0 0.24
Xdut  vin 0 vref vout vout pgate vdroop ldo
RLOAD vout load {1.2/iload}
VLOAD load 0 0

* The kit's xhigh_po model has a false solution with hundreds of volts across
* a divider segment, which Newton can reach from a cold start; the nodesets
* start it beside regulation and are released before the solution.
.nodeset v(vout)=1.2 v(xdut.vfb)=0.24 v(vdroop)=0.264 v(pgate)={vdd-0.8-40*iload} v(xdut.a)=0.8

.control
set num_threads=1
op
let vout_err_pct = 100*(v(vout) - 1.2)/1.2
let iq_ua = 1e6*(-i(vin) - i(vload))
let vout_v = v(vout)
let droop_gap_mv = 1e3*(v(vdroop) - v(vref))
print vout_err_pct iq_ua vout_v droop_gap_mv
.endc
.end
