* listune coils

* Every coil is a lumped inductor with a fixed series resistance of
* omega*L/10 at 2.44 GHz, so Q = 10 at the band centre. coil_rscale raises
* the resistance for the hot-coil crossing run (1.33 for aluminium at 105 C).
.param coil_rscale=1
.param coil_f0=2.44e9

* Input transformer
* L2 5.6 nH with Ls resonates the M1 gate with an input Q near 1. With the
* extracted lna_core it puts the least-S11 frequency of codes 7 and 8 at 2.445
* and 2.455 GHz at tt (2.39 to 2.50 GHz over the corners). Extraction moved it
* down by about 8 % from the schematic, far more than the 3.5 % estimated
* before the core was drawn: the sense net carries 75 fF against 20 fF, most
* of it the DC block's bottom plate, and src and casc gained about 100 fF each.
* L1 4 nH with k = 0.6 gives omega*M near 45 ohm, so beta of +-0.2 moves f0 by
* about +-4 %. The winding capacitance of 50 fF is split between the two ends.
* The dots are on sec_in and pri_hot. The cold end of the primary must face
* the gate end of the secondary: the other way round the swing on pri_hot
* couples into the gate and adds a fixed beta of about +0.035.
.subckt transformer sec_in sec_out pri_hot pri_cold
L2 sec_in sec_mid 5.6n
R2 sec_mid sec_out {coil_rscale*6.2832*coil_f0*5.6n/10}
L1 pri_mid pri_cold 4n
R1 pri_hot pri_mid {coil_rscale*6.2832*coil_f0*4n/10}
K1 L2 L1 0.6
Cw1 sec_in pri_hot 25f
Cw2 sec_out pri_cold 25f
.ends transformer

* Degeneration coil
* 0.6 nH gives Re(Zin) of 29 ohm with the extracted core at codes 7 and 8
* (28 ohm at 0.45 nH, 31 ohm at 0.7 nH, where the gain falls by 0.3 dB). Re(Zin)
* follows Ls only weakly, because the sense path and the wiring load the gate.
.subckt coil_ls a b
L1 a mid 0.6n
R1 mid b {coil_rscale*6.2832*coil_f0*0.6n/10}
.ends coil_ls

* Load coil
* 3 nH gives a parallel resistance near 460 ohm at Q = 10.
.subckt coil_load a b
L1 a mid 3n
R1 mid b {coil_rscale*6.2832*coil_f0*3n/10}
.ends coil_load
