.subckt coil p n ct l=1.374n
.param lhalf={l/2}
.param w0=4.0212386e10                $ 2 pi 6.4 GHz
.param rhalf={w0*lhalf/10.2}          $ series Q of 10.2 leaves 10 with the substrate branches
.param cox=15f
.param rsub=300

* WINDING
lp p lpr {lhalf}
rp lpr ct {rhalf}
ln n lnr {lhalf}
rn lnr ct {rhalf}

* OXIDE AND SUBSTRATE
coxp p subp {cox}
rsubp subp 0 {rsub}
coxn n subn {cox}
rsubn subn 0 {rsub}
.ends coil
