* Inversion-mode MOS varactor pair, AC-coupled to the VCO tank
.subckt vco_varactor tank_p tank_n vtune vss

* Coupling caps of 710 fF are 4x the largest varactor capacitance (177 fF at
* vtune 0.95 V). They still cost about a quarter of the varactor range.
XCCP tank_p gate_p cap_cmim w=21.7u l=21.7u
XCCN tank_n gate_n cap_cmim w=21.7u l=21.7u

* The kit RF model gives every device a bulk resistance that does not drop as
* fingers are added, so we use many small single-finger cells in parallel to
* keep the Q up. 18 cells of 3 um x 0.2 um per side give 37 fF differential range.
XVP0 vss gate_p vss vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u rfmode=1
XVP1 vss gate_p vss vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u rfmode=1
XVP2 vss gate_p vss vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u rfmode=1
XVP3 vss gate_p vss vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u rfmode=1
XVP4 vss gate_p vss vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u rfmode=1
XVP5 vss gate_p vss vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u rfmode=1
XVP6 vss gate_p vss vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u rfmode=1
XVP7 vss gate_p vss vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u rfmode=1
XVP8 vss gate_p vss vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u rfmode=1
XVP9 vss gate_p vss vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u rfmode=1
XVP10 vss gate_p vss vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u rfmode=1
XVP11 vss gate_p vss vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u rfmode=1
XVP12 vss gate_p vss vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u rfmode=1
XVP13 vss gate_p vss vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u rfmode=1
XVP14 vss gate_p vss vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u rfmode=1
XVP15 vss gate_p vss vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u rfmode=1
XVP16 vss gate_p vss vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u rfmode=1
XVP17 vss gate_p vss vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u rfmode=1

XVN0 vss gate_n vss vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u rfmode=1
XVN1 vss gate_n vss vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u rfmode=1
XVN2 vss gate_n vss vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u rfmode=1
XVN3 vss gate_n vss vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u rfmode=1
XVN4 vss gate_n vss vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u rfmode=1
XVN5 vss gate_n vss vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u rfmode=1
XVN6 vss gate_n vss vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u rfmode=1
XVN7 vss gate_n vss vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u rfmode=1
XVN8 vss gate_n vss vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u rfmode=1
XVN9 vss gate_n vss vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u rfmode=1
XVN10 vss gate_n vss vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u rfmode=1
XVN11 vss gate_n vss vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u rfmode=1
XVN12 vss gate_n vss vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u rfmode=1
XVN13 vss gate_n vss vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u rfmode=1
XVN14 vss gate_n vss vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u rfmode=1
XVN15 vss gate_n vss vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u rfmode=1
XVN16 vss gate_n vss vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u rfmode=1
XVN17 vss gate_n vss vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u rfmode=1

* 1.5 kohm gate feeds sit at the minimum of the Leeson estimate from the
* Rg,bias sweep of the pn bench. Larger values raise the varactor Q but their
* FM noise dominates above about 5 kohm.
XRGP vtune gate_p vss rppd w=0.5u l=2.9u b=0
XRGN vtune gate_n vss rppd w=0.5u l=2.9u b=0
.ends vco_varactor
