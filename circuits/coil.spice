* ---------------------------------------------------------------------------
* coil.spice  pi model of the off-kit tank coil
* ---------------------------------------------------------------------------
* Ideal L, R and C are used here only, because the coil is not on the kit.
* The series resistance gives a Q of 10 at 2.44 GHz.
.subckt coil a b ind=1.5n cpad=40f
.param rser = {2*3.14159265*2.44e9*ind/10}
lseries a mid {ind}
rseries mid b {rser}
cshunt_a a 0 {cpad}
cshunt_b b 0 {cpad}
.ends coil
