* Two-stage cell for the noise vector names
.subckt pair in out bias vdd vss
xmn   mid in  vss vss sg13_lv_nmos w=1u l=0.13u
xmp   mid in  vdd vdd sg13_lv_pmos w=2u l=0.13u
xr    vdd out vss rppd w=1u l=4u b=0
xc    out vss cap_cmim w=5u l=5u
xmo   out mid tail vss sg13_lv_nmos w=2u l=0.13u
xmt   tail bias vss vss sg13_lv_nmos w=4u l=0.5u
cw    out vss 2f
.ends pair

.subckt odd in out vdd vss
xq    out in vss npn13g2 nx=1
.ends odd
