* psrr: supply rejection of the LDO at 10 mA by .ac on VIN
* ------------------------------------------------------------------------------
* VSENSE is joined to VOUT as at the level above. The 100 kHz and 10 MHz
* points are printed, and psrr.dat holds the sweep, for the datasheet.

VIN   vin 0 dc {vdd} ac 1
VREF  vref 0 0.24
Xdut  vin 0 vref vout vout pgate vdroop ldo
RLOAD vout 0 120

* The same start as the tian deck, beside regulation (see benches/tian.spice)
.nodeset v(vout)=1.2 v(xdut.vfb)=0.24 v(vdroop)=0.264 v(pgate)={vdd-1.2} v(xdut.a)=0.8

.control
set num_threads=1
ac dec 50 1k 100meg
meas ac psrr_100k_db find vdb(vout) at=1e5
meas ac psrr_1meg_db find vdb(vout) at=1e6
meas ac psrr_10meg_db find vdb(vout) at=1e7
let psrr_db = vdb(vout)
wrdata psrr.dat psrr_db
.endc
.end
