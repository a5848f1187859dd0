* Four-port coupled coil, pi model of two halves per winding
.subckt coil a1 a2 b1 b2 vss

* CORE A WINDING (INNER)
la1 a1 ra1 0.4834n
rsa1 ra1 am 1.83
la2 am ra2 0.4834n
rsa2 ra2 a2 1.83

* CORE B WINDING (OUTER)
lb1 b1 rb1 0.4834n
rsb1 rb1 bm 1.83
lb2 bm rb2 0.4834n
rsb2 rb2 b2 1.83

* The outer turn is drawn narrower so its self inductance matches the inner one, which keeps
* the in-phase inductance of both windings equal and the mode switches nearly idle.

* COUPLING
ka la1 la2 0.4
kb lb1 lb2 0.4
kx11 la1 lb1 0.07
kx12 la1 lb2 0.07
kx21 la2 lb1 0.07
kx22 la2 lb2 0.07

* SUBSTRATE AT THE PORTS
csa1 a1 sa1 20f
rua1 sa1 vss 500
csa2 a2 sa2 20f
rua2 sa2 vss 500
csb1 b1 sb1 20f
rub1 sb1 vss 500
csb2 b2 sb2 20f
rub2 sb2 vss 500

.ends coil
