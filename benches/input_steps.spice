* Doolga input staircase

* Level k is held from 20 ns after falling edge k+1 to 20 ns after edge k+2,
* so the coarse stage takes it at edge k+2. Levels 0 and 1 mirror levels 2
* and 3, so two codes measured two samples each see the same magnitudes.
* The staircase starts preset_delay later, as set by the harness.
.param gnom={pwr(2,floor(word/64))*(192+word-64*floor(word/64))/(192-word+64*floor(word/64))}
Vdiff vd 0 pwl(0 {amp}
+ {3*tper+20n} {amp} {3*tper+21n} {-0.75*amp}
+ {4*tper+20n} {-0.75*amp} {4*tper+21n} {0.75*amp}
+ {5*tper+20n} {0.75*amp} {5*tper+21n} {-amp}
+ {6*tper+20n} {-amp} {6*tper+21n} {0.5*amp}
+ {7*tper+20n} {0.5*amp} {7*tper+21n} {-0.25*amp}
+ {8*tper+20n} {-0.25*amp} {8*tper+21n} {0.25*amp}
+ {9*tper+20n} {0.25*amp} {9*tper+21n} {-0.5*amp}) td={preset_delay}
Bsp src_p 0 V = vdd/2 + 0.5*v(vd)
Bsn src_n 0 V = vdd/2 - 0.5*v(vd)
