* Inversion-mode MOS varactor pair, AC-coupled to the VCO tank
.subckt vco_varactor tank_p tank_n vtune band2 vdd vss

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
* band2 segment
* Five more cells a side, a share of 5/18 = 0.28, tuned only at codes 4 to 7, so
* KVCO there grows by 1.28 where the f^3 law of a fixed varactor leaves it lowest.
* At tt the kvco bench gave 712.6, 662.5, 616.7 and 577.3 MHz/V at codes 0 to 3 and
* 539.7, 506.5, 475.7 and 448.5 at codes 4 to 7, which become 689.6, 647.3, 607.9 and
* 573.2, so the spread falls from 1.589 to 712.6 / 573.2 = 1.24 by that law.
*
* Parked at vss the segment still adds about 8.3 fF differential with its wiring at
* every code. That came out of the fixed MIM in the bank (15.2 to 5.5 fF), which left
* the high edge 20 MHz higher at tt, kept for the slow-passives crossing. Tuned, it adds
* up to its 10 fF range on top at codes 4 to 7. band2's MIM keeps its size, because
* that only lowers the low edge (by 84 MHz at tt) and the code 3 to 4 overlap stays
* at 149 MHz (tune bench, tt, extracted core).
*
* Parked, the gate swings about +-0.54 V around 0 V against source, drain and bulk at
* vss. Tuned, it sees what the main cells see. Both stay under 1.6 V at ff_cold over
* Vtune 0.15 to 0.95 V and at the 1.1 V absolute maximum (tune bench, vgd_max_v).
*
* At the pn code (code 2) the segment is parked. Its gate resistors then modulate only
* the parked capacitance, and the pushing it adds (about -4 kHz/uA on -67) costs about
* 0.35 dB at 1 MHz.
XCSP tank_p seg_p cap_cmim w=11.4u l=11.4u
XCSN tank_n seg_n cap_cmim w=11.4u l=11.4u
XSP0 vss seg_p vss vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u rfmode=1
XSP1 vss seg_p vss vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u rfmode=1
XSP2 vss seg_p vss vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u rfmode=1
XSP3 vss seg_p vss vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u rfmode=1
XSP4 vss seg_p vss vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u rfmode=1

XSN0 vss seg_n vss vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u rfmode=1
XSN1 vss seg_n vss vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u rfmode=1
XSN2 vss seg_n vss vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u rfmode=1
XSN3 vss seg_n vss vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u rfmode=1
XSN4 vss seg_n vss vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u rfmode=1

* 5.4 kohm, 18/5 of the main feed, keeps the segment's bias pole where the main one is
XRSP seg_bias seg_p vss rppd w=0.5u l=10.4u b=0
XRSN seg_bias seg_n vss rppd w=0.5u l=10.4u b=0

* segment bias switch
* The switch sits in the bias path only, never in the tank. An NMOS pass alone stops
* conducting above about 0.6 V at ss_cold, so a transmission gate passes vtune and an
* NMOS parks the node at vss. The gate is wide because at mid Vtune both halves run
* near threshold with body effect, and it must keep the bias pole far above the loop.
XTGN vtune band2 seg_bias vss sg13_lv_nmos w=10u l=0.13u ng=2 as=1.7p ad=1.7p ps=12.68u pd=12.68u
XTGP vtune band2_n seg_bias vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=3.4p ad=3.4p ps=25.36u pd=25.36u
XPARK seg_bias band2_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* band2 inverter
* CMOS, so it draws only leakage in standby at every code
XINVN band2_n band2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XINVP band2_n band2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends vco_varactor
