* netcap_capacitors: known capacitance on DA and DB, no transistors
.subckt netcap_capacitors DA DB G S B
C1 DA 0 10f
C2 DB S 15f
C3 DA DB 2f
.ends netcap_capacitors
