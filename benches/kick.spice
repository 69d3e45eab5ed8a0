* kick: VOUT's ring after a small load kick at 0.1 mA
* ------------------------------------------------------------------------------
* benches/kick.tcl reads VOUT from kick.dat and takes the ring's decay

VIN   vin 0 {vdd}
VREF  vref 0 0.24
Xdut  vin 0 vref vout vout pgate vdroop ldo
RLOAD vout 0 {1.2/100u}

* Kick of 20 uA for 17.5 ns (2.5 ns edges), starting at 0.5 us and released at
* 0.52 us. The pulse is kept short so that its first spectral null (near
* 57 MHz) lies above the 1 to 20 MHz band; a 50 ns pulse would have one at
* 20 MHz. The release lies on the 5 ns grid because the dip is deepest there,
* and benches/kick.tcl reads it as the first peak.
IKICK vout 0 pulse(0 20u 0.5u 2.5n 2.5n 15n)

* The kit's xhigh_po model has a false solution with hundreds of volts across
* a divider segment, which Newton can reach from a cold start; the nodesets
* start it beside regulation and are released before the solution.
.nodeset v(vout)=1.2 v(xdut.vfb)=0.24 v(vdroop)=0.264 v(pgate)={vdd-0.8} v(xdut.a)=0.8

* 0.5 us of level before the kick, then 5 us: five cycles at 1 MHz and about
* 20 time constants of a loop closing at 650 kHz. The step of 5 ns gives ten
* points a cycle at 20 MHz and keeps a run to 1100 time points.
.tran 5n 5.5u 0 5n

.control
set num_threads=1
set wr_vecnames
run
linearize v(vout)
wrdata kick.dat v(vout)
.endc
.end
