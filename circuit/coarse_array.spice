* Coarse capacitor array

* one unit, top plate on the summing node
.subckt coarse_unit TOP BOTTOM
XC TOP BOTTOM cap_cmim w=12.86u l=12.86u $ 248.1 fF area plus 2.1 fF edge, 250.1 fF
.ends coarse_unit

* transmission gates, sized per unit they switch
* Fingers are at most 6 um (NMOS) and 12 um (PMOS), as drawn, because the extracted
* netlist holds each finger as a device. The total width sets each driver's load and edge.
* Sample: 2u/4u a unit give 26 kOhm at mid-rail at ss_cold, 6.5 ns per unit.
.subckt coarse_sample_1 A B ON ONB VDDA VSS
XN A ON B VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ one unit
XP A ONB B VDDA sg13_lv_pmos w=4u l=0.13u ng=1 $ one unit
.ends coarse_sample_1

.subckt coarse_sample_2 A B ON ONB VDDA VSS
XN A ON B VSS sg13_lv_nmos w=4u l=0.13u ng=1 $ two units
XP A ONB B VDDA sg13_lv_pmos w=8u l=0.13u ng=1 $ two units
.ends coarse_sample_2

.subckt coarse_sample_4 A B ON ONB VDDA VSS
XN A ON B VSS sg13_lv_nmos w=8u l=0.13u ng=2 $ four units
XP A ONB B VDDA sg13_lv_pmos w=16u l=0.13u ng=2 $ four units
.ends coarse_sample_4

* Flip: 6u/12u a unit give 8.7 kOhm at mid-rail at ss_cold, 2.2 ns per unit.
.subckt coarse_flip_1 A B ON ONB VDDA VSS
XN A ON B VSS sg13_lv_nmos w=6u l=0.13u ng=1 $ one unit
XP A ONB B VDDA sg13_lv_pmos w=12u l=0.13u ng=1 $ one unit
.ends coarse_flip_1

.subckt coarse_flip_2 A B ON ONB VDDA VSS
XN A ON B VSS sg13_lv_nmos w=12u l=0.13u ng=2 $ two units
XP A ONB B VDDA sg13_lv_pmos w=24u l=0.13u ng=2 $ two units
.ends coarse_flip_2

.subckt coarse_flip_4 A B ON ONB VDDA VSS
XN A ON B VSS sg13_lv_nmos w=24u l=0.13u ng=4 $ four units
XP A ONB B VDDA sg13_lv_pmos w=48u l=0.13u ng=4 $ four units
.ends coarse_flip_4

* Short: 4u/8u a unit give 13 kOhm at ss_cold across two units in series, 1.6 ns.
.subckt coarse_short_1 A B ON ONB VDDA VSS
XN A ON B VSS sg13_lv_nmos w=4u l=0.13u ng=1 $ one unit
XP A ONB B VDDA sg13_lv_pmos w=8u l=0.13u ng=1 $ one unit
.ends coarse_short_1

.subckt coarse_short_2 A B ON ONB VDDA VSS
XN A ON B VSS sg13_lv_nmos w=8u l=0.13u ng=2 $ two units
XP A ONB B VDDA sg13_lv_pmos w=16u l=0.13u ng=2 $ two units
.ends coarse_short_2

.subckt coarse_short_4 A B ON ONB VDDA VSS
XN A ON B VSS sg13_lv_nmos w=16u l=0.13u ng=4 $ four units
XP A ONB B VDDA sg13_lv_pmos w=32u l=0.13u ng=4 $ four units
.ends coarse_short_4

.subckt coarse_array VDDA VSS INP INN OUTP OUTN VCMI SP SN P1 P1B P1A
+ FLIP_ONE FLIP_ONE_B FLIP_SPARE FLIP_SPARE_B FLIP_TWO FLIP_TWO_B FLIP_FOUR FLIP_FOUR_B
+ SHORT_ONE SHORT_ONE_B SHORT_SPARE SHORT_SPARE_B SHORT_TWO SHORT_TWO_B SHORT_FOUR SHORT_FOUR_B

* reset the summing nodes
XRESETP SP P1A VCMI VSS sg13_lv_nmos w=6u l=0.13u ng=1 $ 0.6 kOhm at ss, 1.2 ns with 2 pF
XRESETN SN P1A VCMI VSS sg13_lv_nmos w=6u l=0.13u ng=1 $ 0.6 kOhm at ss, 1.2 ns with 2 pF

* units in groups of one, spare, two and four
XCONE_P SP one_p coarse_unit
XCSPARE_P SP spare_p coarse_unit
XCTWO_P1 SP two_p coarse_unit
XCTWO_P2 SP two_p coarse_unit
XCFOUR_P1 SP four_p coarse_unit
XCFOUR_P2 SP four_p coarse_unit
XCFOUR_P3 SP four_p coarse_unit
XCFOUR_P4 SP four_p coarse_unit
XCONE_N SN one_n coarse_unit
XCSPARE_N SN spare_n coarse_unit
XCTWO_N1 SN two_n coarse_unit
XCTWO_N2 SN two_n coarse_unit
XCFOUR_N1 SN four_n coarse_unit
XCFOUR_N2 SN four_n coarse_unit
XCFOUR_N3 SN four_n coarse_unit
XCFOUR_N4 SN four_n coarse_unit

* sample the inputs
XSAMPLE_ONE_P INP one_p P1 P1B VDDA VSS coarse_sample_1
XSAMPLE_SPARE_P INP spare_p P1 P1B VDDA VSS coarse_sample_1
XSAMPLE_TWO_P INP two_p P1 P1B VDDA VSS coarse_sample_2
XSAMPLE_FOUR_P INP four_p P1 P1B VDDA VSS coarse_sample_4
XSAMPLE_ONE_N INN one_n P1 P1B VDDA VSS coarse_sample_1
XSAMPLE_SPARE_N INN spare_n P1 P1B VDDA VSS coarse_sample_1
XSAMPLE_TWO_N INN two_n P1 P1B VDDA VSS coarse_sample_2
XSAMPLE_FOUR_N INN four_n P1 P1B VDDA VSS coarse_sample_4

* flip onto the own output
XFLIP_ONE_P OUTP one_p FLIP_ONE FLIP_ONE_B VDDA VSS coarse_flip_1
XFLIP_SPARE_P OUTP spare_p FLIP_SPARE FLIP_SPARE_B VDDA VSS coarse_flip_1
XFLIP_TWO_P OUTP two_p FLIP_TWO FLIP_TWO_B VDDA VSS coarse_flip_2
XFLIP_FOUR_P OUTP four_p FLIP_FOUR FLIP_FOUR_B VDDA VSS coarse_flip_4
XFLIP_ONE_N OUTN one_n FLIP_ONE FLIP_ONE_B VDDA VSS coarse_flip_1
XFLIP_SPARE_N OUTN spare_n FLIP_SPARE FLIP_SPARE_B VDDA VSS coarse_flip_1
XFLIP_TWO_N OUTN two_n FLIP_TWO FLIP_TWO_B VDDA VSS coarse_flip_2
XFLIP_FOUR_N OUTN four_n FLIP_FOUR FLIP_FOUR_B VDDA VSS coarse_flip_4

* short unselected groups P to N
XSHORT_ONE one_p one_n SHORT_ONE SHORT_ONE_B VDDA VSS coarse_short_1
XSHORT_SPARE spare_p spare_n SHORT_SPARE SHORT_SPARE_B VDDA VSS coarse_short_1
XSHORT_TWO two_p two_n SHORT_TWO SHORT_TWO_B VDDA VSS coarse_short_2
XSHORT_FOUR four_p four_n SHORT_FOUR SHORT_FOUR_B VDDA VSS coarse_short_4

.ends coarse_array
