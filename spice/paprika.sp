* ------------------------------------------------------------------------------
* paprika.sp: block connections of the clock IP
* ------------------------------------------------------------------------------

.subckt paprika avdd vss ref_clk en hold rstb band0 band1 band2 clk_out_p clk_out_n fb fb_count

* Bias
xbias  en iref_cp ibias_cml ibias_vco vmid avdd vss bias

* Phase detector, pump and filter
xpfd   ref_clk fb up upb dn dnb avdd vss pfd
xcp    up upb dn dnb hold vmid iref_cp dummy vctrl avdd vss chargepump
xota   vctrl dummy dummy ibias_cml avdd vss ota
xlf    vctrl vss loopfilter

* Oscillator and coil
xvco   vctrl band0 band1 band2 en ibias_vco tankp tankn avdd vss vco
xcoil  tankp tankn coil

* Feedback dividers
xmil   tankp tankn ibias_cml div4p div4n avdd vss miller
xcml   div4p div4n ibias_cml clk2g avdd vss cmldiv2
xtspc  clk2g clk1g avdd vss tspcdiv2
xfbdiv clk1g rstb fb avdd vss cmosdiv4
xcount fb rstb fb_count avdd vss cmosdiv4

* Output buffer
xbuf   tankp tankn ibias_cml clk_out_p clk_out_n avdd vss outbuf

* Wire load estimate
cw_tankp  tankp  vss 8f
cw_tankn  tankn  vss 8f
cw_div4p  div4p  vss 5f
cw_div4n  div4n  vss 5f
cw_clk2g  clk2g  vss 4f
cw_clk1g  clk1g  vss 4f
cw_fb     fb     vss 6f
cw_vctrl  vctrl  vss 10f
cw_up     up     vss 3f
cw_dn     dn     vss 3f

.ends paprika
