* ------------------------------------------------------------------------------
* coil.sp: pi model of the 1.0 nH differential tank coil
* ------------------------------------------------------------------------------

* The kit has no inductor model, so the coil is ideal L, R and C. Series R and
* the substrate branches give a differential Q of 11.0 at 8 GHz (.ac run at the
* typical corner, schematic).

.subckt coil tankp tankn

* Winding
lwind tankp wind  1.0n
rwind wind  tankn 4.33                 $ series loss, sets Q with the substrate branches

* Oxide and substrate, each port
coxp  tankp subp  12f
rsubp subp  0     400
coxn  tankn subn  12f
rsubn subn  0     400

.ends coil
