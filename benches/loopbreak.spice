* loopbreak: the Tian probe against a loop broken by a large L and C
* ------------------------------------------------------------------------------
* Two copies of the LDO: the first with the Tian probe between VOUT and VSENSE,
* the second with VSENSE fed from VOUT through 1 MH at DC and driven through
* 1 F at AC. benches/loopbreak.tcl compares the two margins.

VIN   vin 0 {vdd}
VREF  vref 0 0.24

* Tian probe
Xtian   vin 0 vref vout1 vsense1 pgate1 vdroop1 ldo
RLOAD1  vout1 0 {1.2/iload}
VTIAN   vout1 vsense1 dc 0 ac 1
ITIAN   0 vout1 dc 0 ac 0

* Broken loop: T = -v(vout2) / v(vsense2)
Xbroken vin 0 vref vout2 vsense2 pgate2 vdroop2 ldo
RLOAD2  vout2 0 {1.2/iload}
LBREAK  vout2 vsense2 1meg
CBREAK  vsense2 drive 1
VDRIVE  drive 0 dc 0 ac 0

* The kit's xhigh_po model has a false solution with hundreds of volts across
* a divider segment, which Newton can reach from a cold start; the nodesets
* start it beside regulation and are released before the solution.
.nodeset v(vout1)=1.2 v(vsense1)=1.2 v(xtian.vfb)=0.24 v(vdroop1)=0.264 v(pgate1)={vdd-0.8-40*iload} v(xtian.a)=0.8
.nodeset v(vout2)=1.2 v(vsense2)=1.2 v(xbroken.vfb)=0.24 v(vdroop2)=0.264 v(pgate2)={vdd-0.8-40*iload} v(xbroken.a)=0.8

.control
set num_threads=1

* Voltage injection
ac dec 200 100 1g
let vdrive = v(vout1)
let iprobe = i(vtian)

* Current injection, and the broken loop driven
alter vtian acmag=0
alter itian acmag=1
alter vdrive acmag=1
ac dec 200 100 1g
let vdrive = v(vout1)
let iprobe = i(vtian)
let broken = -v(vout2)/v(vsense2)

let cross = 2*(ac1.iprobe*ac2.vdrive - ac1.vdrive*ac2.iprobe) + ac1.vdrive + ac2.iprobe
let loopgain = -1/(1 - 1/cross)
wrdata tian.dat loopgain
wrdata broken.dat broken
.endc
.end
