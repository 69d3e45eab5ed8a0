# A sizes file without the pass device's width
namespace eval sizes {
    variable vref    0.6
    variable divider [dict create top 96e3 droop 4e3 bottom 100e3]
    variable cout    50e-12
    variable pass    [dict create type pfet l 0.15 penalty 0.14]
    variable pair    [dict create type pfet l 1 gm_id 14 current 5e-6]
    variable load    [dict create type nfet l 2 gm_id 8]
    variable tail    [dict create type pfet l 2 current 10e-6]
    variable driver  [dict create l 0.5 gm_id 12 i6 4e-6 mirror 4 i5 8e-6 pull 2 boost 4]
    variable cm1     1.6e-12
    variable cm2     2.0e-12
    variable cd      0.5e-12
    variable ca      3.3e-12
    variable cvc     1.03e-12
    variable psrr    [dict create type pfet l 2 current 0.5e-6 ratio 2 cve 0.62e-12]
    variable bias    [dict create type nfet l 2 gm_id 16 resistor 48e3 current 4e-6 branches 3]
    variable startup [dict create type nfet l 2 w 1 vgs 1.0]
    variable comparator [dict create type nfet l 0.15 w 4 fingers 8]
    variable cells   {mosrow ldo_start_pull {-type pfet -w 0.42 -l 8 -nf 1}}
}
