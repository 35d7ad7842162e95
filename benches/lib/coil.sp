.subckt coil p n ct l=1.546n
.param w0=4.0212386e10                $ 2 pi 6.4 GHz
.param cox=15f
.param rsub=300

* The series resistance is solved so that the whole model, substrate branches
* included, has a differential Q of exactly 10 at 6.4 GHz for any l.
.param lhalf={l/2}
.param x={w0*l}
.param den={2*(1+(w0*cox*rsub)^2)}
.param ashunt={10*(w0*cox)^2*rsub/den+w0*cox/den}
.param rhalf={(sqrt(100-4*ashunt*(ashunt*x*x-x))-10)/(4*ashunt)}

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
