* ------------------------------------------------------------------------------
* loopfilter.sp: second-order passive loop filter
* ------------------------------------------------------------------------------

.subckt loopfilter vctrl vss

* Zero resistor, 8.1 kOhm
xr1   vctrl nz  vss rppd w=2u l=62.4u b=0        $ wide for matching, 8.1k at 260 Ohm/sq

* Integrating capacitor, 60 pF in four units
xc1a  nz    vss cap_cmim w=100u l=100u
xc1b  nz    vss cap_cmim w=100u l=100u
xc1c  nz    vss cap_cmim w=100u l=100u
xc1d  nz    vss cap_cmim w=100u l=100u

* Ripple capacitor, 4.3 pF
xc2   vctrl vss cap_cmim w=53.5u l=53.5u

.ends loopfilter
