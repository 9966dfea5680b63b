* ------------------------------------------------------------------------------
* loopfilter.sp: second-order passive loop filter
* ------------------------------------------------------------------------------

.subckt loopfilter vctrl vss

* Zero resistor, 8.1 kOhm
xr1  vctrl nz  vss rppd w=1u l=31.2u b=0

* Integrating capacitor, 60 pF
xc1  nz    vss cap_cmim w=100u l=40u

* Ripple capacitor, 4.3 pF
xc2  vctrl vss cap_cmim w=53.5u l=53.5u

.ends loopfilter
