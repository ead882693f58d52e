* boctune cross-coupled pair
.subckt vco_pair tank_p tank_n tail vss

* left half, drain on tank_p
* 24 fingers of 2 um a side put the critical tail current near 0.8 mA at typical (gm/ID
* about 13 there), so the tail keeps a ratio above 4 at typical and 2.8 at ss_hot. One
* rfmode=1 instance a finger is what extraction will see, so the gate resistance is
* counted the same way on both.
xleft01 tank_p tank_n tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xleft02 tank_p tank_n tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xleft03 tank_p tank_n tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xleft04 tank_p tank_n tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xleft05 tank_p tank_n tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xleft06 tank_p tank_n tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xleft07 tank_p tank_n tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xleft08 tank_p tank_n tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xleft09 tank_p tank_n tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xleft10 tank_p tank_n tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xleft11 tank_p tank_n tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xleft12 tank_p tank_n tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xleft13 tank_p tank_n tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xleft14 tank_p tank_n tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xleft15 tank_p tank_n tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xleft16 tank_p tank_n tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xleft17 tank_p tank_n tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xleft18 tank_p tank_n tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xleft19 tank_p tank_n tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xleft20 tank_p tank_n tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xleft21 tank_p tank_n tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xleft22 tank_p tank_n tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xleft23 tank_p tank_n tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xleft24 tank_p tank_n tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1

* right half, drain on tank_n
xright01 tank_n tank_p tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xright02 tank_n tank_p tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xright03 tank_n tank_p tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xright04 tank_n tank_p tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xright05 tank_n tank_p tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xright06 tank_n tank_p tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xright07 tank_n tank_p tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xright08 tank_n tank_p tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xright09 tank_n tank_p tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xright10 tank_n tank_p tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xright11 tank_n tank_p tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xright12 tank_n tank_p tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xright13 tank_n tank_p tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xright14 tank_n tank_p tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xright15 tank_n tank_p tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xright16 tank_n tank_p tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xright17 tank_n tank_p tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xright18 tank_n tank_p tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xright19 tank_n tank_p tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xright20 tank_n tank_p tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xright21 tank_n tank_p tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xright22 tank_n tank_p tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xright23 tank_n tank_p tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xright24 tank_n tank_p tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1

.ends vco_pair
