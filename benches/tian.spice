* tian: loop gain of the LDO by a Tian probe between VOUT and VSENSE
* ------------------------------------------------------------------------------
* Run 1 injects a voltage and run 2 a current at the break; benches/tian.tcl
* reads the return ratio that the control block writes

VIN   vin 0 {vdd}
VREF  vref 0 0.24
Xdut  vin 0 vref vout vsense pgate vdroop ldo
RLOAD vout 0 {1.2/iload}

* Probe, driving side VOUT, sensing side VSENSE
VTIAN vout vsense dc 0 ac 1
ITIAN 0 vout dc 0 ac 0

* The kit's xhigh_po model has a false solution with hundreds of volts across
* a divider segment, which Newton can reach from a cold start; the nodesets
* start it beside regulation and are released before the solution.
.nodeset v(vout)=1.2 v(vsense)=1.2 v(xdut.vfb)=0.24 v(vdroop)=0.264 v(pgate)={vdd-0.8-40*iload} v(xdut.a)=0.8

.control
set num_threads=1

* 500 points a decade keep the phase step between two points under the post's
* limit across the cascode's sharp features near 100 to 300 MHz

* Voltage injection
ac dec 500 1 1g
let vdrive = v(vout)
let iprobe = i(vtian)

* Current injection
alter vtian acmag=0
alter itian acmag=1
ac dec 500 1 1g
let vdrive = v(vout)
let iprobe = i(vtian)

* T = -1 / (1 - 1/Q), Q = 2 (I1 V2 - V1 I2) + V1 + I2
let cross = 2*(ac1.iprobe*ac2.vdrive - ac1.vdrive*ac2.iprobe) + ac1.vdrive + ac2.iprobe
let loopgain = -1/(1 - 1/cross)
wrdata tian.dat loopgain
.endc
.end
