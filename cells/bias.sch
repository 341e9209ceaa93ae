v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1700 -1100 0 0 {name=p1 lab=vin_rep}
C {opin.sym} -1700 -1070 0 0 {name=p2 lab=vref1}
C {opin.sym} -1700 -1040 0 0 {name=p3 lab=vref2}
C {opin.sym} -1700 -1010 0 0 {name=p4 lab=vlo}
C {opin.sym} -1700 -980 0 0 {name=p5 lab=vbn}
C {opin.sym} -1700 -950 0 0 {name=p6 lab=vbnc}
C {opin.sym} -1700 -920 0 0 {name=p7 lab=vbp}
C {opin.sym} -1700 -890 0 0 {name=p8 lab=vbpc}
C {opin.sym} -1700 -860 0 0 {name=p9 lab=vbps}
C {opin.sym} -1700 -830 0 0 {name=p10 lab=vbpcs}
C {opin.sym} -1700 -800 0 0 {name=p11 lab=vbns}
C {opin.sym} -1700 -770 0 0 {name=p12 lab=vbncs}
C {opin.sym} -1700 -740 0 0 {name=p13 lab=vbsf}
C {opin.sym} -1700 -710 0 0 {name=p14 lab=visat}
C {iopin.sym} -1700 -680 0 0 {name=p15 lab=vdd}
C {iopin.sym} -1700 -650 0 0 {name=p16 lab=vss}
T {bias: the readout channel's bias (A0, shaper amplifiers A1 A2, output follower), 76 uA at 1.2 V, 27 C.
Two currents set everything: P, the constant-gm (beta-multiplier) core, Iref = 5 uA at 27 C, which keeps
gm ~ 1/RCORE for the amplifiers (it spans 3.6 to 7.1 uA over the five corners), and C, a Vgs/R current that
rises where P falls (slow process, high resistance, cold). P and C are handed out in unit fingers (2.5u/2u,
about 1.25 uA each) on vgp (P) and vgc (C), and on vgn and vgcn for the NMOS side, whose copies are cascoded
by vcn so they see the Vds of their reference. Each output is a diode replica of the device it drives at the
same current density; a cascode bias is that replica on an rppd drop, the drop set by P plus C so it follows
the saturation voltage of the mirror beneath. The A0 sink and the folding node take mostly C and stay flat.} -1700 -1500 0 0 0.3 0.3 {}
T {CONSTANT-GM CORE (P)} -1240 -1140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 -900 0 0 {name=MPA l=2u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.65p ad=1.9p ps=17.12u pd=11.52u}
C {lab_pin.sym} -1180 -930 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -1220 -900 0 0 {name=l2 lab=vgp}
C {lab_pin.sym} -1180 -870 0 1 {name=l3 lab=vgp}
C {lab_pin.sym} -1180 -900 0 1 {name=l4 lab=vdd}
T {MPA 10u/2u, 4 fingers of 2.5u: diode of the core mirror, 1.25 uA per finger, the P unit
every PMOS copy repeats; L = 2 um for matching, Vsg 0.5..0.6 V leaves headroom at 1.08 V.} -1130 -945 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 -700 0 0 {name=MPB l=2u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.65p ad=1.9p ps=17.12u pd=11.52u}
C {lab_pin.sym} -1180 -730 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -1220 -700 0 0 {name=l6 lab=vgp}
C {lab_pin.sym} -1180 -670 0 1 {name=l7 lab=vcn}
C {lab_pin.sym} -1180 -700 0 1 {name=l8 lab=vdd}
T {MPB: same as MPA, feeds MREF; PMOS output conductance is low here, so no cascode.} -1130 -745 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 -500 0 0 {name=MRC l=1u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.65p ad=1.9p ps=17.12u pd=11.52u}
C {lab_pin.sym} -1180 -530 0 1 {name=l9 lab=vcn}
C {lab_pin.sym} -1220 -500 0 0 {name=l10 lab=vcn}
C {lab_pin.sym} -1180 -470 0 1 {name=l11 lab=vgn}
C {lab_pin.sym} -1180 -500 0 1 {name=l12 lab=vss}
T {MRC 10u/1u diode on MREF: makes vcn = vgn + Vgs, the gate of every NMOS cascode, so
NMOS copies sit at MREF's Vds (their output conductance would add 15..40 %).} -1130 -545 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 -300 0 0 {name=MREF l=2u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.65p ad=1.9p ps=17.12u pd=11.52u}
C {lab_pin.sym} -1180 -330 0 1 {name=l13 lab=vgn}
C {lab_pin.sym} -1220 -300 0 0 {name=l14 lab=vgn}
C {lab_pin.sym} -1180 -270 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -1180 -300 0 1 {name=l16 lab=vss}
T {MREF 10u/2u, 4 fingers: the reference transistor, drain current = Iref (5 uA at 27 C).
0.5 uA per square keeps it near weak inversion, where gm*RCORE stays near ln 8.} -1130 -345 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 -100 0 0 {name=MKC l=1u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.65p ad=1.9p ps=17.12u pd=11.52u}
C {lab_pin.sym} -1180 -130 0 1 {name=l17 lab=vgp}
C {lab_pin.sym} -1220 -100 0 0 {name=l18 lab=vcn}
C {lab_pin.sym} -1180 -70 0 1 {name=l19 lab=nkd}
C {lab_pin.sym} -1180 -100 0 1 {name=l20 lab=vss}
T {MKC: cascode of MK so that MK sees the same Vds as MREF.} -1130 -145 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 100 0 0 {name=MK l=2u w=80u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=15.95p ad=15.2p ps=97.76u pd=92.16u}
C {lab_pin.sym} -1180 70 0 1 {name=l21 lab=nkd}
C {lab_pin.sym} -1220 100 0 0 {name=l22 lab=vgn}
C {lab_pin.sym} -1180 130 0 1 {name=l23 lab=ncs}
C {lab_pin.sym} -1180 100 0 1 {name=l24 lab=vss}
T {MK 80u/2u, 32 fingers = 8 x MREF: K = 8 puts about 70 mV across RCORE.} -1130 55 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} -1200 300 0 0 {name=RCORE w=1e-6 l=60.09e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1200 270 0 1 {name=l25 lab=ncs}
C {lab_pin.sym} -1200 330 0 1 {name=l26 lab=vss}
T {RCORE 15.6 kohm, w 1u: Iref = 5.0 uA at 27 C; gm of every copy goes as 1/RCORE.} -1130 255 0 0 0.18 0.18 {}
T {START-UP} -1240 460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 700 0 0 {name=MSU1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -1180 670 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} -1220 700 0 0 {name=l28 lab=vgn}
C {lab_pin.sym} -1180 730 0 1 {name=l29 lab=su1}
C {lab_pin.sym} -1180 700 0 1 {name=l30 lab=vdd}
T {MSU1..MSU4 0.5u/10u in series, gates on vgn: weak pull-up of st, fully on while vgn = 0,
0.1..0.4 uA once the core runs.} -1130 655 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 900 0 0 {name=MSU2 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -1180 870 0 1 {name=l31 lab=su1}
C {lab_pin.sym} -1220 900 0 0 {name=l32 lab=vgn}
C {lab_pin.sym} -1180 930 0 1 {name=l33 lab=su2}
C {lab_pin.sym} -1180 900 0 1 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 1100 0 0 {name=MSU3 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -1180 1070 0 1 {name=l35 lab=su2}
C {lab_pin.sym} -1220 1100 0 0 {name=l36 lab=vgn}
C {lab_pin.sym} -1180 1130 0 1 {name=l37 lab=su3}
C {lab_pin.sym} -1180 1100 0 1 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 1300 0 0 {name=MSU4 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -1180 1270 0 1 {name=l39 lab=su3}
C {lab_pin.sym} -1220 1300 0 0 {name=l40 lab=vgn}
C {lab_pin.sym} -1180 1330 0 1 {name=l41 lab=st}
C {lab_pin.sym} -1180 1300 0 1 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 1500 0 0 {name=MSS l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} -1180 1470 0 1 {name=l43 lab=st}
C {lab_pin.sym} -1220 1500 0 0 {name=l44 lab=vgn}
C {lab_pin.sym} -1180 1530 0 1 {name=l45 lab=vss}
C {lab_pin.sym} -1180 1500 0 1 {name=l46 lab=vss}
T {MSS 2u/1u: pulls st to ground (below 20 mV) as soon as the core carries current.} -1130 1455 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 1700 0 0 {name=MSI l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -1180 1670 0 1 {name=l47 lab=vgp}
C {lab_pin.sym} -1220 1700 0 0 {name=l48 lab=st}
C {lab_pin.sym} -1180 1730 0 1 {name=l49 lab=vss}
C {lab_pin.sym} -1180 1700 0 1 {name=l50 lab=vss}
T {MSI 1u/1u: while st is high it pulls vgp down and turns the mirror on; off once
running (under 15 nA of leakage at 85 C).} -1130 1655 0 0 0.18 0.18 {}
T {Vgs/R CURRENT (C)} 260 -1140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -900 0 0 {name=MCB l=2u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 320 -930 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 280 -900 0 0 {name=l52 lab=vgp}
C {lab_pin.sym} 320 -870 0 1 {name=l53 lab=cb}
C {lab_pin.sym} 320 -900 0 1 {name=l54 lab=vdd}
T {MCB: one P unit biases MCT1.} 370 -945 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -700 0 0 {name=MCT1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 320 -730 0 1 {name=l55 lab=cb}
C {lab_pin.sym} 280 -700 0 0 {name=l56 lab=ca}
C {lab_pin.sym} 320 -670 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 320 -700 0 1 {name=l58 lab=vss}
T {MCT1 2u/2u at 1.25 uA: its Vgs (0.29 V at 27 C; 0.34 slow cold, 0.24 fast hot) is the
voltage the C current is made of; it rises at slow process and cold, where P falls.} 370 -745 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -500 0 0 {name=MCT2 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 320 -530 0 1 {name=l59 lab=vgc}
C {lab_pin.sym} 280 -500 0 0 {name=l60 lab=cb}
C {lab_pin.sym} 320 -470 0 1 {name=l61 lab=ca}
C {lab_pin.sym} 320 -500 0 1 {name=l62 lab=vss}
T {MCT2 10u/1u follower: closes the loop that holds Vgs(MCT1) across RCT.} 370 -545 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 300 -300 0 0 {name=RCT w=0.5e-6 l=128.17e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -330 0 1 {name=l63 lab=ca}
C {lab_pin.sym} 300 -270 0 1 {name=l64 lab=vss}
T {RCT 66 kohm: C = Vgs/RCT = 4.4 uA at 27 C, 4.1..4.7 uA over corners.} 370 -345 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 300 -100 0 0 {name=CCT model=cap_cmim w=14.14e-6 l=14.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -130 0 1 {name=l65 lab=cb}
C {lab_pin.sym} 300 -70 0 1 {name=l66 lab=vss}
T {CCT 0.3 pF: dominant pole on cb keeps the two-transistor loop damped.} 370 -145 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=MCT3 l=2u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.65p ad=1.9p ps=17.12u pd=11.52u}
C {lab_pin.sym} 320 70 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 280 100 0 0 {name=l68 lab=vgc}
C {lab_pin.sym} 320 130 0 1 {name=l69 lab=vgc}
C {lab_pin.sym} 320 100 0 1 {name=l70 lab=vdd}
T {MCT3 10u/2u, 4 fingers: diode of the C line vgc, same finger as the P unit (1.1 uA each).} 370 55 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MCD l=2u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 320 270 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 280 300 0 0 {name=l72 lab=vgc}
C {lab_pin.sym} 320 330 0 1 {name=l73 lab=vgcn}
C {lab_pin.sym} 320 300 0 1 {name=l74 lab=vdd}
T {MCD, MCND: one C unit copied to an NMOS diode (vgcn) for the C currents that the
PMOS cascode biases pull through their resistors.} 370 255 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=MCND l=2u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 320 470 0 1 {name=l75 lab=vgcn}
C {lab_pin.sym} 280 500 0 0 {name=l76 lab=vgcn}
C {lab_pin.sym} 320 530 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 320 500 0 1 {name=l78 lab=vss}
T {VBN VBNC (A0)} 1760 -1140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -900 0 0 {name=MPN l=2u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=0.95p ps=11.36u pd=5.76u}
C {lab_pin.sym} 1820 -930 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1780 -900 0 0 {name=l80 lab=vgp}
C {lab_pin.sym} 1820 -870 0 1 {name=l81 lab=dn}
C {lab_pin.sym} 1820 -900 0 1 {name=l82 lab=vdd}
T {MPN 2 P units + MCN 9 C units = 12.6 uA: with this mix the A0 sink stays within
5 % of 1.05 mA at every corner (P alone would spread -30..+40 %).} 1870 -945 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -700 0 0 {name=MCN l=2u w=22.5u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.65p ad=4.65p ps=28.72u pd=28.72u}
C {lab_pin.sym} 1820 -730 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1780 -700 0 0 {name=l84 lab=vgc}
C {lab_pin.sym} 1820 -670 0 1 {name=l85 lab=dn}
C {lab_pin.sym} 1820 -700 0 1 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -500 0 0 {name=MDN l=1u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.632p ad=1.632p ps=10.28u pd=10.28u}
C {lab_pin.sym} 1820 -530 0 1 {name=l87 lab=dn}
C {lab_pin.sym} 1780 -500 0 0 {name=l88 lab=dn}
C {lab_pin.sym} 1820 -470 0 1 {name=l89 lab=sdn}
C {lab_pin.sym} 1820 -500 0 1 {name=l90 lab=vss}
T {MDN 4.8u/1u on RDN 11.9 kohm: the main sink (400u/1u on 143 ohm) scaled by 1/83, so the
150 mV degeneration drop is copied; width set for 1.05 mA with the sink at 0.19 V Vds.} 1870 -545 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1800 -300 0 0 {name=RDN w=1e-6 l=45.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -330 0 1 {name=l91 lab=sdn}
C {lab_pin.sym} 1800 -270 0 1 {name=l92 lab=vss}
C {sg13g2_pr/rhigh.sym} 1800 -100 0 0 {name=RFN1 w=0.5e-6 l=1691.12e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -130 0 1 {name=l93 lab=dn}
C {lab_pin.sym} 1800 -70 0 1 {name=l94 lab=fn}
T {RFN1, RFN2 2 x 5 Mohm rhigh and CFN 40 pF: 0.4 kHz low-pass. The 83x mirror copies the noise
of the replica and its sources into A0, and the filter resistor adds its own: with 2 Mohm of rppd
and 10 pF, vbn alone cost about 1100 e at tt, and with 20 pF RFN2 still 150 e. The channel settles
within 1 % about 2.6 ms after power-up (startup bench, tt).} 1870 -145 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 1800 100 0 0 {name=RFN2 w=0.5e-6 l=1691.12e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 70 0 1 {name=l95 lab=fn}
C {lab_pin.sym} 1800 130 0 1 {name=l96 lab=vbn}
C {sg13g2_pr/cap_cmim.sym} 1800 300 0 0 {name=CFN model=cap_cmim w=163.3e-6 l=163.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 270 0 1 {name=l97 lab=vbn}
C {lab_pin.sym} 1800 330 0 1 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 500 0 0 {name=MPNC l=2u w=7.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.8p ad=1.8p ps=11.44u pd=11.44u}
C {lab_pin.sym} 1820 470 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1780 500 0 0 {name=l100 lab=vgp}
C {lab_pin.sym} 1820 530 0 1 {name=l101 lab=vbncr}
C {lab_pin.sym} 1820 500 0 1 {name=l102 lab=vdd}
T {MPNC 3 P units (3.9 uA) and MCNC 3 C units (3.3 uA) into RDNC: vbnc is the level at which
A0's booster holds the folding node, 0.15 V for the degeneration (C-like) plus the sink's
saturation margin (P-like, rising with temperature).} 1870 455 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 700 0 0 {name=MCNC l=2u w=7.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.8p ad=1.8p ps=11.44u pd=11.44u}
C {lab_pin.sym} 1820 670 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 1780 700 0 0 {name=l104 lab=vgc}
C {lab_pin.sym} 1820 730 0 1 {name=l105 lab=vbncr}
C {lab_pin.sym} 1820 700 0 1 {name=l106 lab=vdd}
C {sg13g2_pr/rppd.sym} 1800 900 0 0 {name=RDNC w=0.5e-6 l=91.59e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 870 0 1 {name=l107 lab=vbncr}
C {lab_pin.sym} 1800 930 0 1 {name=l108 lab=vss}
T {RDNC 47.2 kohm: vbnc = 0.34 V at 27 C (about 0.31 slow cold, 0.37 fast hot), leaving
the sink 0.19 V and A0 output its NMOS cascode saturation above the folding node.} 1870 855 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 1800 1100 0 0 {name=RFNC1 w=0.5e-6 l=1691.12e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1070 0 1 {name=l109 lab=vbncr}
C {lab_pin.sym} 1800 1130 0 1 {name=l110 lab=fnc}
T {RFNC1, RFNC2 2 x 5 Mohm rhigh and CFNC 20 pF: 0.8 kHz low-pass. The booster holds the
folding node at vbnc, and the node voltage noise reaches vcsa through the sink and M1 output
conductance: unfiltered, RDNC and its current sources were the largest noise source of the
channel (tt: 2830 e with, 1750 e with an ideal vbnc).} 1870 1055 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 1800 1300 0 0 {name=RFNC2 w=0.5e-6 l=1691.12e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1270 0 1 {name=l111 lab=fnc}
C {lab_pin.sym} 1800 1330 0 1 {name=l112 lab=vbnc}
C {sg13g2_pr/cap_cmim.sym} 1800 1500 0 0 {name=CFNC model=cap_cmim w=115.47e-6 l=115.47e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1470 0 1 {name=l113 lab=vbnc}
C {lab_pin.sym} 1800 1530 0 1 {name=l114 lab=vss}
T {VBP VBPC VBPS VBPCS VISAT} 3260 -1140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -900 0 0 {name=MNP l=2u w=12.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.75p ad=2.75p ps=17.2u pd=17.2u}
C {lab_pin.sym} 3320 -930 0 1 {name=l115 lab=knp}
C {lab_pin.sym} 3280 -900 0 0 {name=l116 lab=vgn}
C {lab_pin.sym} 3320 -870 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 3320 -900 0 1 {name=l118 lab=vss}
T {MNP 5 P units (6.4 uA), cascoded by MNPK on vcn.} 3370 -945 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -700 0 0 {name=MNPK l=1u w=12.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.75p ad=2.75p ps=17.2u pd=17.2u}
C {lab_pin.sym} 3320 -730 0 1 {name=l119 lab=dp}
C {lab_pin.sym} 3280 -700 0 0 {name=l120 lab=vcn}
C {lab_pin.sym} 3320 -670 0 1 {name=l121 lab=knp}
C {lab_pin.sym} 3320 -700 0 1 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -500 0 0 {name=MDP l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 3320 -530 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 3280 -500 0 0 {name=l124 lab=dp}
C {lab_pin.sym} 3320 -470 0 1 {name=l125 lab=dp}
C {lab_pin.sym} 3320 -500 0 1 {name=l126 lab=vdd}
T {MDP 10u/2u, one finger: 1/8 of A0's load (80u/2u) and 1/2 of its replica (20u/2u).} 3370 -545 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 3300 -300 0 0 {name=RFP1 w=0.5e-6 l=1691.12e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 -330 0 1 {name=l127 lab=dp}
C {lab_pin.sym} 3300 -270 0 1 {name=l128 lab=fp}
T {RFP1, RFP2 2 x 5 Mohm rhigh and CFP 20 pF to vdd: 0.9 kHz low-pass for the 8x copy; the cap to
vdd keeps the loads' Vsg steady under supply noise.} 3370 -345 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 3300 -100 0 0 {name=CFP model=cap_cmim w=115.47e-6 l=115.47e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3300 -130 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 3300 -70 0 1 {name=l130 lab=vbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 100 0 0 {name=MNPC l=2u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=0.95p ps=11.36u pd=5.76u}
C {lab_pin.sym} 3320 70 0 1 {name=l131 lab=vbpcr}
C {lab_pin.sym} 3280 100 0 0 {name=l132 lab=vgn}
C {lab_pin.sym} 3320 130 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 3320 100 0 1 {name=l134 lab=vss}
T {MNPC 2 P units into MDPC 4u/1u: the density of A0's PMOS cascode (50 uA in 80u/1u).} 3370 55 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 300 0 0 {name=MDPC l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 3320 270 0 1 {name=l135 lab=spc}
C {lab_pin.sym} 3280 300 0 0 {name=l136 lab=vbpcr}
C {lab_pin.sym} 3320 330 0 1 {name=l137 lab=vbpcr}
C {lab_pin.sym} 3320 300 0 1 {name=l138 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 500 0 0 {name=MNPCC l=2u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=0.95p ps=11.36u pd=5.76u}
C {lab_pin.sym} 3320 470 0 1 {name=l139 lab=knpcc}
C {lab_pin.sym} 3280 500 0 0 {name=l140 lab=vgcn}
C {lab_pin.sym} 3320 530 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 3320 500 0 1 {name=l142 lab=vss}
T {MNPCC 2 C units (cascode MNPCCK) pulled through RDPC only.} 3370 455 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 700 0 0 {name=MNPCCK l=1u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=0.95p ps=11.36u pd=5.76u}
C {lab_pin.sym} 3320 670 0 1 {name=l143 lab=spc}
C {lab_pin.sym} 3280 700 0 0 {name=l144 lab=vcn}
C {lab_pin.sym} 3320 730 0 1 {name=l145 lab=knpcc}
C {lab_pin.sym} 3320 700 0 1 {name=l146 lab=vss}
C {sg13g2_pr/rppd.sym} 3300 900 0 0 {name=RDPC w=0.5e-6 l=52.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 870 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 3300 930 0 1 {name=l148 lab=spc}
T {RDPC 27 kohm: the load's drain sits 0.16 V below vdd at 27 C, past the knee of its
80u/2u load (at 0.12 V it carries only 87 % of its saturated current).} 3370 855 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 1100 0 0 {name=MNPS l=2u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.65p ad=1.9p ps=17.12u pd=11.52u}
C {lab_pin.sym} 3320 1070 0 1 {name=l149 lab=knps}
C {lab_pin.sym} 3280 1100 0 0 {name=l150 lab=vgn}
C {lab_pin.sym} 3320 1130 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 3320 1100 0 1 {name=l152 lab=vss}
T {MNPS 4 P units (5.2 uA), cascode MNPSK.} 3370 1055 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 1300 0 0 {name=MNPSK l=1u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.65p ad=1.9p ps=17.12u pd=11.52u}
C {lab_pin.sym} 3320 1270 0 1 {name=l153 lab=vbpsr}
C {lab_pin.sym} 3280 1300 0 0 {name=l154 lab=vcn}
C {lab_pin.sym} 3320 1330 0 1 {name=l155 lab=knps}
C {lab_pin.sym} 3320 1300 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 1500 0 0 {name=MDPS l=2u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 3320 1470 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 3280 1500 0 0 {name=l158 lab=vbpsr}
C {lab_pin.sym} 3320 1530 0 1 {name=l159 lab=vbpsr}
C {lab_pin.sym} 3320 1500 0 1 {name=l160 lab=vdd}
T {MDPS 5u/2u: 1/4 of a shaper tail (20u/2u, 20 uA).} 3370 1455 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 1700 0 0 {name=MNPCS l=2u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=0.95p ps=11.36u pd=5.76u}
C {lab_pin.sym} 3320 1670 0 1 {name=l161 lab=vbpcs}
C {lab_pin.sym} 3280 1700 0 0 {name=l162 lab=vgn}
C {lab_pin.sym} 3320 1730 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 3320 1700 0 1 {name=l164 lab=vss}
T {MNPCS 2 P units into MDPCS 5u/1u: the density of the shaper cascodes (10 uA in 20u/1u).} 3370 1655 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 1900 0 0 {name=MDPCS l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 3320 1870 0 1 {name=l165 lab=spcs}
C {lab_pin.sym} 3280 1900 0 0 {name=l166 lab=vbpcs}
C {lab_pin.sym} 3320 1930 0 1 {name=l167 lab=vbpcs}
C {lab_pin.sym} 3320 1900 0 1 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 2100 0 0 {name=MNPCSC l=2u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=0.95p ps=11.36u pd=5.76u}
C {lab_pin.sym} 3320 2070 0 1 {name=l169 lab=knpcsc}
C {lab_pin.sym} 3280 2100 0 0 {name=l170 lab=vgcn}
C {lab_pin.sym} 3320 2130 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 3320 2100 0 1 {name=l172 lab=vss}
T {MNPCSC 2 C units (cascode MNPCSCK) pulled through RDPCS only.} 3370 2055 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 2300 0 0 {name=MNPCSCK l=1u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=0.95p ps=11.36u pd=5.76u}
C {lab_pin.sym} 3320 2270 0 1 {name=l173 lab=spcs}
C {lab_pin.sym} 3280 2300 0 0 {name=l174 lab=vcn}
C {lab_pin.sym} 3320 2330 0 1 {name=l175 lab=knpcsc}
C {lab_pin.sym} 3320 2300 0 1 {name=l176 lab=vss}
C {sg13g2_pr/rppd.sym} 3300 2500 0 0 {name=RDPCS w=0.5e-6 l=47.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 2470 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 3300 2530 0 1 {name=l178 lab=spcs}
T {RDPCS 24.8 kohm: the mirrors' drains sit 0.13 V below vdd at 27 C (0.11..0.16 V).} 3370 2455 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 2700 0 0 {name=MNSC5 l=2u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 3320 2670 0 1 {name=l180 lab=visat}
C {lab_pin.sym} 3280 2700 0 0 {name=l181 lab=vgcn}
C {lab_pin.sym} 3320 2730 0 1 {name=l182 lab=sc5}
C {lab_pin.sym} 3320 2700 0 1 {name=l183 lab=vss}
T {MNSC5..MNSC8: the second stack of 4 C unit fingers, 0.28 uA, as MNSC1..MNSC4.} 3370 2655 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 2900 0 0 {name=MNSC6 l=2u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 3320 2870 0 1 {name=l184 lab=sc5}
C {lab_pin.sym} 3280 2900 0 0 {name=l185 lab=vgcn}
C {lab_pin.sym} 3320 2930 0 1 {name=l186 lab=sc6}
C {lab_pin.sym} 3320 2900 0 1 {name=l187 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 3100 0 0 {name=MNSC7 l=2u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 3320 3070 0 1 {name=l188 lab=sc6}
C {lab_pin.sym} 3280 3100 0 0 {name=l189 lab=vgcn}
C {lab_pin.sym} 3320 3130 0 1 {name=l190 lab=sc7}
C {lab_pin.sym} 3320 3100 0 1 {name=l191 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 3300 0 0 {name=MNSC8 l=2u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 3320 3270 0 1 {name=l192 lab=sc7}
C {lab_pin.sym} 3280 3300 0 0 {name=l193 lab=vgcn}
C {lab_pin.sym} 3320 3330 0 1 {name=l194 lab=vss}
C {lab_pin.sym} 3320 3300 0 1 {name=l195 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 3500 0 0 {name=MPSB l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3320 3470 0 1 {name=l196 lab=vdd}
C {lab_pin.sym} 3280 3500 0 0 {name=l197 lab=vgp}
C {lab_pin.sym} 3320 3530 0 1 {name=l198 lab=visat}
C {lab_pin.sym} 3320 3500 0 1 {name=l199 lab=vdd}
T {MPSB 1u/10u on vgp returns 0.11 uA of P (0.08..0.16) to visat, so MDSAT carries the two C stacks less
a fifth of that in P. Isat (Mf's forward current) needs a current that falls with temperature and
at ff_cold rises: C alone gave Isat -4..+8 % about tt, C less this P -2.5..+1.3 %. Long L for
matching; it carries a quarter of MDSAT's current, so its mismatch reaches Isat as a quarter.} 3370 3455 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 4300 0 0 {name=MNSC1 l=2u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 3320 4270 0 1 {name=l211 lab=visat}
C {lab_pin.sym} 3280 4300 0 0 {name=l212 lab=vgcn}
C {lab_pin.sym} 3320 4330 0 1 {name=l213 lab=sc1}
C {lab_pin.sym} 3320 4300 0 1 {name=l214 lab=vss}
T {MNSC1..MNSC4: 4 C unit fingers in series, 0.28 uA (0.26..0.30): visat is made of C, which rises
where Mf's forward current per copy falls (cold, ff); with the P stack it had, Isat ran 4.8..7.0 nA.} 3370 4255 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 4500 0 0 {name=MNSC2 l=2u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 3320 4470 0 1 {name=l215 lab=sc1}
C {lab_pin.sym} 3280 4500 0 0 {name=l216 lab=vgcn}
C {lab_pin.sym} 3320 4530 0 1 {name=l217 lab=sc2}
C {lab_pin.sym} 3320 4500 0 1 {name=l218 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 4700 0 0 {name=MNSC3 l=2u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 3320 4670 0 1 {name=l219 lab=sc2}
C {lab_pin.sym} 3280 4700 0 0 {name=l220 lab=vgcn}
C {lab_pin.sym} 3320 4730 0 1 {name=l221 lab=sc3}
C {lab_pin.sym} 3320 4700 0 1 {name=l222 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 4900 0 0 {name=MNSC4 l=2u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 3320 4870 0 1 {name=l223 lab=sc3}
C {lab_pin.sym} 3280 4900 0 0 {name=l224 lab=vgcn}
C {lab_pin.sym} 3320 4930 0 1 {name=l225 lab=vss}
C {lab_pin.sym} 3320 4900 0 1 {name=l226 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 5100 0 0 {name=MDSAT l=10u w=14u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.96p ad=2.66p ps=21.92u pd=19.32u}
C {lab_pin.sym} 3320 5070 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 3280 5100 0 0 {name=l228 lab=visat}
C {lab_pin.sym} 3320 5130 0 1 {name=l229 lab=visat}
C {lab_pin.sym} 3320 5100 0 1 {name=l230 lab=vdd}
T {MDSAT 14 fingers of 1u/10u fed 0.44 uA (0.40..0.48): 32 nA in each 1u/10u copy (MPS), 4 x Isat
with Isat 5.3..5.5 nA over the five corners; 14 fingers, not 13, set the level (ss_cold 5.5 nA).} 3370 5055 0 0 0.18 0.18 {}
T {VBNS VBNCS VBSF VLO} 4760 -1140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -900 0 0 {name=MPNS l=2u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.65p ad=1.9p ps=17.12u pd=11.52u}
C {lab_pin.sym} 4820 -930 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 4780 -900 0 0 {name=l232 lab=vgp}
C {lab_pin.sym} 4820 -870 0 1 {name=l233 lab=vbnsr}
C {lab_pin.sym} 4820 -900 0 1 {name=l234 lab=vdd}
T {MPNS 4 P units (5.2 uA) into MDNS 5.3u/4u: width set for 20 uA in each 20u/4u sink
at its 0.14 V drain (the 10u fingers of the sinks carry more per um than one narrow finger).} 4870 -945 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 -700 0 0 {name=MDNS l=4u w=5.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.802p ad=1.802p ps=11.28u pd=11.28u}
C {lab_pin.sym} 4820 -730 0 1 {name=l235 lab=vbnsr}
C {lab_pin.sym} 4780 -700 0 0 {name=l236 lab=vbnsr}
C {lab_pin.sym} 4820 -670 0 1 {name=l237 lab=vss}
C {lab_pin.sym} 4820 -700 0 1 {name=l238 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -500 0 0 {name=MPNCS l=2u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=0.95p ps=11.36u pd=5.76u}
C {lab_pin.sym} 4820 -530 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 4780 -500 0 0 {name=l240 lab=vgp}
C {lab_pin.sym} 4820 -470 0 1 {name=l241 lab=vbncsr}
C {lab_pin.sym} 4820 -500 0 1 {name=l242 lab=vdd}
T {MPNCS 2 P units into MDNCS 2.5u/1u: the density of the shaper NMOS cascodes (10 uA in 10u).} 4870 -545 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 -300 0 0 {name=MDNCS l=1u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 4820 -330 0 1 {name=l243 lab=vbncsr}
C {lab_pin.sym} 4780 -300 0 0 {name=l244 lab=vbncsr}
C {lab_pin.sym} 4820 -270 0 1 {name=l245 lab=sncs}
C {lab_pin.sym} 4820 -300 0 1 {name=l246 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -100 0 0 {name=MCNCS l=2u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=0.95p ps=11.36u pd=5.76u}
C {lab_pin.sym} 4820 -130 0 1 {name=l247 lab=vdd}
C {lab_pin.sym} 4780 -100 0 0 {name=l248 lab=vgc}
C {lab_pin.sym} 4820 -70 0 1 {name=l249 lab=sncs}
C {lab_pin.sym} 4820 -100 0 1 {name=l250 lab=vdd}
T {MCNCS 2 C units, through RDNCS only.} 4870 -145 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 4800 100 0 0 {name=RDNCS w=0.5e-6 l=45.85e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4800 70 0 1 {name=l251 lab=sncs}
C {lab_pin.sym} 4800 130 0 1 {name=l252 lab=vss}
T {RDNCS 23.7 kohm: the sinks' drains sit at 0.14 V at 27 C (0.125..0.16 V).} 4870 55 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 300 0 0 {name=MPSF l=2u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=0.95p ps=11.36u pd=5.76u}
C {lab_pin.sym} 4820 270 0 1 {name=l253 lab=vdd}
C {lab_pin.sym} 4780 300 0 0 {name=l254 lab=vgp}
C {lab_pin.sym} 4820 330 0 1 {name=l255 lab=vbsfr}
C {lab_pin.sym} 4820 300 0 1 {name=l256 lab=vdd}
T {MPSF 2 P units into MDSF 5.95u/4u: width set for 20 uA in the follower's 40u/4u sink.} 4870 255 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 500 0 0 {name=MDSF l=4u w=5.95u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.023p ad=2.023p ps=12.58u pd=12.58u}
C {lab_pin.sym} 4820 470 0 1 {name=l257 lab=vbsfr}
C {lab_pin.sym} 4780 500 0 0 {name=l258 lab=vbsfr}
C {lab_pin.sym} 4820 530 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 4820 500 0 1 {name=l260 lab=vss}
C {sg13g2_pr/rhigh.sym} 5100 300 0 0 {name=RFS1 w=0.5e-6 l=1691.12e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5100 270 0 1 {name=l1021 lab=vbsfr}
C {lab_pin.sym} 5100 330 0 1 {name=l1022 lab=fs}
T {RFS1, RFS2 2 x 5 Mohm rhigh and CFS 10 pF: 1.6 kHz low-pass. The follower's sink
noise reaches the output one to one and unshaped, over the output's whole bandwidth.} 5170 255 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 5100 400 0 0 {name=RFS2 w=0.5e-6 l=1691.12e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5100 370 0 1 {name=l1023 lab=fs}
C {lab_pin.sym} 5100 430 0 1 {name=l1024 lab=vbsf}
C {sg13g2_pr/cap_cmim.sym} 5100 550 0 0 {name=CFS model=cap_cmim w=81.65e-6 l=81.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5100 520 0 1 {name=l1025 lab=vbsf}
C {lab_pin.sym} 5100 580 0 1 {name=l1026 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 700 0 0 {name=MPLO l=2u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=0.95p ps=11.36u pd=5.76u}
C {lab_pin.sym} 4820 670 0 1 {name=l261 lab=vdd}
C {lab_pin.sym} 4780 700 0 0 {name=l262 lab=vgp}
C {lab_pin.sym} 4820 730 0 1 {name=l263 lab=vlo}
C {lab_pin.sym} 4820 700 0 1 {name=l264 lab=vdd}
T {MPLO 2 P units into MDLO 12.5u/1u, 2 fingers: the follower's density (0.2 uA/um).} 4870 655 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 900 0 0 {name=MDLO l=1u w=12.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.25p ad=2.375p ps=26.36u pd=13.26u}
C {lab_pin.sym} 4820 870 0 1 {name=l265 lab=vlo}
C {lab_pin.sym} 4780 900 0 0 {name=l266 lab=vlo}
C {lab_pin.sym} 4820 930 0 1 {name=l267 lab=slo}
C {lab_pin.sym} 4820 900 0 1 {name=l268 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 1100 0 0 {name=MCLO l=2u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=0.95p ps=11.36u pd=5.76u}
C {lab_pin.sym} 4820 1070 0 1 {name=l269 lab=vdd}
C {lab_pin.sym} 4780 1100 0 0 {name=l270 lab=vgc}
C {lab_pin.sym} 4820 1130 0 1 {name=l271 lab=slo}
C {lab_pin.sym} 4820 1100 0 1 {name=l272 lab=vdd}
T {MCLO 2 C units, through RDLO only.} 4870 1055 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 4800 1300 0 0 {name=RDLO w=0.5e-6 l=49.94e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4800 1270 0 1 {name=l273 lab=slo}
C {lab_pin.sym} 4800 1330 0 1 {name=l274 lab=vss}
T {RDLO 25.8 kohm: 0.12 V; the follower, at 1 V Vds, needs 25 mV less Vgs than its
replica, so its output idles at 0.156 V (0.143..0.175 V).} 4870 1255 0 0 0.18 0.18 {}
T {VREF1 VREF2} 6260 -1140 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 6300 -900 0 0 {name=RF1A w=0.5e-6 l=1691.12e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6300 -930 0 1 {name=l1001 lab=vin_rep}
C {lab_pin.sym} 6300 -870 0 1 {name=l1002 lab=f1a}
T {RF1A, RF1B 2 x 5 Mohm rhigh and CF1 20 pF: 0.8 kHz low-pass of vin_rep into A1's reference
input (with 4 x 5 Mohm and 10 pF the resistors' own noise below the pole gave 120 e). A1 gives vref1 a noise gain of about 2 and A2 seven more, so the replica's noise and
the filter's own must stay below the shaper's band; gate load only, no DC drop.} 6370 -945 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 6300 -800 0 0 {name=RF1B w=0.5e-6 l=1691.12e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6300 -830 0 1 {name=l1003 lab=f1a}
C {lab_pin.sym} 6300 -770 0 1 {name=l1004 lab=vref1}
C {sg13g2_pr/cap_cmim.sym} 6600 -700 0 0 {name=CF1 model=cap_cmim w=115.47e-6 l=115.47e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6600 -730 0 1 {name=l1009 lab=vref1}
C {lab_pin.sym} 6600 -670 0 1 {name=l1010 lab=vss}
C {sg13g2_pr/rppd.sym} 6300 -500 0 0 {name=RD1 w=0.5e-6 l=1602.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6300 -530 0 1 {name=l279 lab=vin_rep}
C {lab_pin.sym} 6300 -470 0 1 {name=l280 lab=vdv}
T {RD1..RD8: RD1 824 kohm above the tap and seven 600 kohm segments below it, 1:g2 with g2 = 5.1:
vdv = vin_rep + (vlo - vin_rep)/6.1, so that v2 sits at vlo.
4.9 Mohm keeps the current from vin_rep under 100 nA.} 6370 -545 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 6300 -300 0 0 {name=RD2 w=0.5e-6 l=1167.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6300 -330 0 1 {name=l281 lab=vdv}
C {lab_pin.sym} 6300 -270 0 1 {name=l282 lab=d2}
C {sg13g2_pr/rppd.sym} 6300 -100 0 0 {name=RD3 w=0.5e-6 l=1167.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6300 -130 0 1 {name=l283 lab=d2}
C {lab_pin.sym} 6300 -70 0 1 {name=l284 lab=d3}
C {sg13g2_pr/rppd.sym} 6300 100 0 0 {name=RD4 w=0.5e-6 l=1167.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6300 70 0 1 {name=l285 lab=d3}
C {lab_pin.sym} 6300 130 0 1 {name=l286 lab=d4}
C {sg13g2_pr/rppd.sym} 6300 300 0 0 {name=RD5 w=0.5e-6 l=1167.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6300 270 0 1 {name=l287 lab=d4}
C {lab_pin.sym} 6300 330 0 1 {name=l288 lab=d5}
C {sg13g2_pr/rppd.sym} 6300 500 0 0 {name=RD6 w=0.5e-6 l=1167.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6300 470 0 1 {name=l289 lab=d5}
C {lab_pin.sym} 6300 530 0 1 {name=l290 lab=d6}
C {sg13g2_pr/rppd.sym} 6300 700 0 0 {name=RD7 w=0.5e-6 l=1167.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6300 670 0 1 {name=l291 lab=d6}
C {lab_pin.sym} 6300 730 0 1 {name=l292 lab=d7}
C {sg13g2_pr/rppd.sym} 6300 900 0 0 {name=RD8 w=0.5e-6 l=1167.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6300 870 0 1 {name=l293 lab=d7}
C {lab_pin.sym} 6300 930 0 1 {name=l294 lab=vlo}
C {sg13g2_pr/rhigh.sym} 6600 -500 0 0 {name=RF2A w=0.5e-6 l=1691.12e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6600 -530 0 1 {name=l1011 lab=vdv}
C {lab_pin.sym} 6600 -470 0 1 {name=l1012 lab=f2a}
T {RF2A..RF2D 4 x 5 Mohm rhigh and CF2 10 pF: 0.8 kHz low-pass after the divider tap. A2
gives vref2 a noise gain of 1 + g2, and vlo carries the core's noise; gate load only.} 6670 -545 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 6600 -400 0 0 {name=RF2B w=0.5e-6 l=1691.12e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6600 -430 0 1 {name=l1013 lab=f2a}
C {lab_pin.sym} 6600 -370 0 1 {name=l1014 lab=f2b}
C {sg13g2_pr/rhigh.sym} 6600 -300 0 0 {name=RF2C w=0.5e-6 l=1691.12e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6600 -330 0 1 {name=l1015 lab=f2b}
C {lab_pin.sym} 6600 -270 0 1 {name=l1016 lab=f2c}
C {sg13g2_pr/rhigh.sym} 6600 -200 0 0 {name=RF2D w=0.5e-6 l=1691.12e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6600 -230 0 1 {name=l1017 lab=f2c}
C {lab_pin.sym} 6600 -170 0 1 {name=l1018 lab=vref2}
C {sg13g2_pr/cap_cmim.sym} 6600 0 0 0 {name=CF2 model=cap_cmim w=81.65e-6 l=81.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6600 -30 0 1 {name=l1019 lab=vref2}
C {lab_pin.sym} 6600 30 0 1 {name=l1020 lab=vss}
T {LINE FILTERS} 8260 -1140 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 8300 -900 0 0 {name=RFBPC1 w=0.5e-6 l=1691.12e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 8300 -930 0 1 {name=l2001 lab=vbpcr}
C {lab_pin.sym} 8300 -870 0 1 {name=l2002 lab=fvbpc}
T {RFBPC1, RFBPC2 2 x 5 Mohm rhigh and CFBPC 10 pF: 1.7 kHz low-pass of vbpc (to vdd),
A0's PMOS cascode gate: with A0's load near its knee, vbpc's noise reached vcsa (350 e at tt); gate load only.} 8370 -945 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 8300 -800 0 0 {name=RFBPC2 w=0.5e-6 l=1691.12e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 8300 -830 0 1 {name=l2003 lab=fvbpc}
C {lab_pin.sym} 8300 -770 0 1 {name=l2004 lab=vbpc}
C {sg13g2_pr/cap_cmim.sym} 8600 -800 0 0 {name=CFBPC model=cap_cmim w=81.65e-6 l=81.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 8600 -830 0 1 {name=l2005 lab=vbpc}
C {lab_pin.sym} 8600 -770 0 1 {name=l2006 lab=vdd}
C {sg13g2_pr/rhigh.sym} 8300 -400 0 0 {name=RFBPS1 w=0.5e-6 l=1691.12e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 8300 -430 0 1 {name=l2007 lab=vbpsr}
C {lab_pin.sym} 8300 -370 0 1 {name=l2008 lab=fvbps}
T {RFBPS1, RFBPS2 2 x 5 Mohm rhigh and CFBPS 10 pF: 1.7 kHz low-pass of vbps (to vdd),
the shaper tails: 150 e at tt unfiltered; gate load only.} 8370 -445 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 8300 -300 0 0 {name=RFBPS2 w=0.5e-6 l=1691.12e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 8300 -330 0 1 {name=l2009 lab=fvbps}
C {lab_pin.sym} 8300 -270 0 1 {name=l2010 lab=vbps}
C {sg13g2_pr/cap_cmim.sym} 8600 -300 0 0 {name=CFBPS model=cap_cmim w=81.65e-6 l=81.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 8600 -330 0 1 {name=l2011 lab=vbps}
C {lab_pin.sym} 8600 -270 0 1 {name=l2012 lab=vdd}
C {sg13g2_pr/rhigh.sym} 8300 100 0 0 {name=RFBNS1 w=0.5e-6 l=1691.12e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 8300 70 0 1 {name=l2013 lab=vbnsr}
C {lab_pin.sym} 8300 130 0 1 {name=l2014 lab=fvbns}
T {RFBNS1, RFBNS2 2 x 5 Mohm rhigh and CFBNS 10 pF: 1.7 kHz low-pass of vbns,
the shaper sinks: 140 e at tt unfiltered; gate load only.} 8370 55 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 8300 200 0 0 {name=RFBNS2 w=0.5e-6 l=1691.12e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 8300 170 0 1 {name=l2015 lab=fvbns}
C {lab_pin.sym} 8300 230 0 1 {name=l2016 lab=vbns}
C {sg13g2_pr/cap_cmim.sym} 8600 200 0 0 {name=CFBNS model=cap_cmim w=81.65e-6 l=81.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 8600 170 0 1 {name=l2017 lab=vbns}
C {lab_pin.sym} 8600 230 0 1 {name=l2018 lab=vss}
C {sg13g2_pr/rhigh.sym} 8300 600 0 0 {name=RFBNCS1 w=0.5e-6 l=1691.12e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 8300 570 0 1 {name=l2019 lab=vbncsr}
C {lab_pin.sym} 8300 630 0 1 {name=l2020 lab=fvbncs}
T {RFBNCS1, RFBNCS2 2 x 5 Mohm rhigh and CFBNCS 10 pF: 1.7 kHz low-pass of vbncs,
the shaper NMOS cascodes: 110 e at tt unfiltered; gate load only.} 8370 555 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 8300 700 0 0 {name=RFBNCS2 w=0.5e-6 l=1691.12e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 8300 670 0 1 {name=l2021 lab=fvbncs}
C {lab_pin.sym} 8300 730 0 1 {name=l2022 lab=vbncs}
C {sg13g2_pr/cap_cmim.sym} 8600 700 0 0 {name=CFBNCS model=cap_cmim w=81.65e-6 l=81.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 8600 670 0 1 {name=l2023 lab=vbncs}
C {lab_pin.sym} 8600 730 0 1 {name=l2024 lab=vss}
C {sg13g2_pr/rhigh.sym} 8300 1200 0 0 {name=RFP2 w=0.5e-6 l=1691.12e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 8300 1170 0 1 {name=l2025 lab=fp}
C {lab_pin.sym} 8300 1230 0 1 {name=l2026 lab=vbp}
T {RFP2: the second unit of vbp's filter.} 8370 1155 0 0 0.18 0.18 {}
T {WIRE LOADS} 7760 -1140 0 0 0.3 0.3 {}
C {capa.sym} 7800 -900 0 0 {name=CWVBN m=1 value=30f}
C {lab_pin.sym} 7800 -930 0 1 {name=l297 lab=vbn}
C {lab_pin.sym} 7800 -870 0 1 {name=l298 lab=vss}
T {CW*: estimated wire loads of the outputs until the cell is drawn.} 7870 -945 0 0 0.18 0.18 {}
C {capa.sym} 7800 -700 0 0 {name=CWVBNC m=1 value=20f}
C {lab_pin.sym} 7800 -730 0 1 {name=l299 lab=vbnc}
C {lab_pin.sym} 7800 -670 0 1 {name=l300 lab=vss}
C {capa.sym} 7800 -500 0 0 {name=CWVBP m=1 value=30f}
C {lab_pin.sym} 7800 -530 0 1 {name=l301 lab=vbp}
C {lab_pin.sym} 7800 -470 0 1 {name=l302 lab=vss}
C {capa.sym} 7800 -300 0 0 {name=CWVBPC m=1 value=20f}
C {lab_pin.sym} 7800 -330 0 1 {name=l303 lab=vbpc}
C {lab_pin.sym} 7800 -270 0 1 {name=l304 lab=vss}
C {capa.sym} 7800 -100 0 0 {name=CWVBPS m=1 value=20f}
C {lab_pin.sym} 7800 -130 0 1 {name=l305 lab=vbps}
C {lab_pin.sym} 7800 -70 0 1 {name=l306 lab=vss}
C {capa.sym} 7800 100 0 0 {name=CWVBPCS m=1 value=20f}
C {lab_pin.sym} 7800 70 0 1 {name=l307 lab=vbpcs}
C {lab_pin.sym} 7800 130 0 1 {name=l308 lab=vss}
C {capa.sym} 7800 300 0 0 {name=CWVBNS m=1 value=20f}
C {lab_pin.sym} 7800 270 0 1 {name=l309 lab=vbns}
C {lab_pin.sym} 7800 330 0 1 {name=l310 lab=vss}
C {capa.sym} 7800 500 0 0 {name=CWVBNCS m=1 value=20f}
C {lab_pin.sym} 7800 470 0 1 {name=l311 lab=vbncs}
C {lab_pin.sym} 7800 530 0 1 {name=l312 lab=vss}
C {capa.sym} 7800 700 0 0 {name=CWVBSF m=1 value=20f}
C {lab_pin.sym} 7800 670 0 1 {name=l313 lab=vbsf}
C {lab_pin.sym} 7800 730 0 1 {name=l314 lab=vss}
C {capa.sym} 7800 900 0 0 {name=CWVISAT m=1 value=10f}
C {lab_pin.sym} 7800 870 0 1 {name=l315 lab=visat}
C {lab_pin.sym} 7800 930 0 1 {name=l316 lab=vss}
C {capa.sym} 7800 1100 0 0 {name=CWVLO m=1 value=10f}
C {lab_pin.sym} 7800 1070 0 1 {name=l317 lab=vlo}
C {lab_pin.sym} 7800 1130 0 1 {name=l318 lab=vss}
C {capa.sym} 7800 1300 0 0 {name=CWVREF1 m=1 value=10f}
C {lab_pin.sym} 7800 1270 0 1 {name=l319 lab=vref1}
C {lab_pin.sym} 7800 1330 0 1 {name=l320 lab=vss}
C {capa.sym} 7800 1500 0 0 {name=CWVREF2 m=1 value=10f}
C {lab_pin.sym} 7800 1470 0 1 {name=l321 lab=vref2}
C {lab_pin.sym} 7800 1530 0 1 {name=l322 lab=vss}
