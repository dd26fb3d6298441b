* Staircase from -40 to -14 dBm of available power in 1 dB steps, 60 cycles a step, at 403.5 MHz
.param f0=403.5e6
.param dwell={60/f0}

* EMF amplitude for available power P from 50 ohm is sqrt(8*50*P)
.func emf(dbm) {sqrt(8*50*1e-3*10**(dbm/10))}
vlevel level 0 PWL(
+ {0*dwell} {emf(-40)} {1*dwell-1p} {emf(-40)} {1*dwell} {emf(-39)} {2*dwell-1p} {emf(-39)}
+ {2*dwell} {emf(-38)} {3*dwell-1p} {emf(-38)} {3*dwell} {emf(-37)} {4*dwell-1p} {emf(-37)}
+ {4*dwell} {emf(-36)} {5*dwell-1p} {emf(-36)} {5*dwell} {emf(-35)} {6*dwell-1p} {emf(-35)}
+ {6*dwell} {emf(-34)} {7*dwell-1p} {emf(-34)} {7*dwell} {emf(-33)} {8*dwell-1p} {emf(-33)}
+ {8*dwell} {emf(-32)} {9*dwell-1p} {emf(-32)} {9*dwell} {emf(-31)} {10*dwell-1p} {emf(-31)}
+ {10*dwell} {emf(-30)} {11*dwell-1p} {emf(-30)} {11*dwell} {emf(-29)} {12*dwell-1p} {emf(-29)}
+ {12*dwell} {emf(-28)} {13*dwell-1p} {emf(-28)} {13*dwell} {emf(-27)} {14*dwell-1p} {emf(-27)}
+ {14*dwell} {emf(-26)} {15*dwell-1p} {emf(-26)} {15*dwell} {emf(-25)} {16*dwell-1p} {emf(-25)}
+ {16*dwell} {emf(-24)} {17*dwell-1p} {emf(-24)} {17*dwell} {emf(-23)} {18*dwell-1p} {emf(-23)}
+ {18*dwell} {emf(-22)} {19*dwell-1p} {emf(-22)} {19*dwell} {emf(-21)} {20*dwell-1p} {emf(-21)}
+ {20*dwell} {emf(-20)} {21*dwell-1p} {emf(-20)} {21*dwell} {emf(-19)} {22*dwell-1p} {emf(-19)}
+ {22*dwell} {emf(-18)} {23*dwell-1p} {emf(-18)} {23*dwell} {emf(-17)} {24*dwell-1p} {emf(-17)}
+ {24*dwell} {emf(-16)} {25*dwell-1p} {emf(-16)} {25*dwell} {emf(-15)} {26*dwell-1p} {emf(-15)}
+ {26*dwell} {emf(-14)} {27*dwell} {emf(-14)})
bsrc src 0 v=v(level)*sin(2*pi*403.5e6*time)
